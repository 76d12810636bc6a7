comparator input-referred noise, an estimate from .noise of the preamplifier

* ngspice has no periodic noise analysis, so this is an estimate. We hold the
* preamplifier at its evaluation bias on noiseless loads and weight its
* input-referred density with the sinc^2 window of an integrator, over the
* integration time of the whole comparator in a transient. The latch's own
* noise, divided by the preamplifier's gain, is left out.

.option num_threads=1
* KLU gives wrong .noise results
.option sparse
.param cm=0.6
.csparam supply={vdd}

vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 1n 100p 100p 20.73n 41.67n)

* integration runs from the preamplifier's start to the latch's first move
vpt src_p 0 {cm + 0.2m}
vnt src_n 0 {cm - 0.2m}
xcapp inp_t 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
xcapn inn_t 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
rholdp src_p inp_t 1G
rholdn src_n inn_t 1G
xgate clkin vdd 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1
xdut inp_t inn_t clk outp outn vdd 0 comparator
xbufp outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_2

* preamplifier at its evaluation bias, tail on
vsig inp 0 dc {cm} ac 1
vref inn 0 {cm}
xpre inp inn 0 pre_p pre_n vdd 0 comparator_preamp
rloadp pre_p 0 10k noisy=0
rloadn pre_n 0 10k noisy=0

.control
* integration time
save v(xdut.clkb) v(xdut.set_b) v(xdut.reset_b)
tran 10p 15n
meas tran tstart when v(xdut.clkb)=$&supply/2 fall=1
let trip = 0.9*supply
meas tran tset when v(xdut.set_b)=$&trip fall=1
meas tran treset when v(xdut.reset_b)=$&trip fall=1
let integration = min(tset, treset) - tstart
let integration_ns = integration*1e9
echo "integration_ns = $&integration_ns"
set window = "$&integration"

* noise keeps its own spectra only
delete all
noise v(pre_p, pre_n) vsig dec 20 10k 100g
setplot noise1
let f = frequency
let density = inoise_spectrum^2
let x = pi*f*$window
let weighted = density*(sin(x)/x)^2
let n = length(f)
let area = (weighted[1,n-1] + weighted[0,n-2])/2*(f[1,n-1] - f[0,n-2])
let noise_mv = sqrt(mean(area)*length(area))*1e3
let noise_lsb = noise_mv/1.5625
echo "noise_mv = $&noise_mv"
echo "noise_lsb = $&noise_lsb"
.endc

.end
