tsusyncsampler model: the extracted comparator's threshold at four plate common modes, and both arrays' capacitors

.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vref vref 0 dc {vref} ac 0

* Plates on the arrays, set by the sources through 1 Mohm. That is 1.4 us against a 20 ns
* evaluation, and it keeps the switches' junction leakage at 105 C from moving the plates.
Vsourcep sourcep 0 dc 0.5 ac 0
Vsourcen sourcen 0 dc 0.5 ac 0
Rholdp sourcep topp 1meg
Rholdn sourcen topn 1meg
Xarrayp topp 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac
Xarrayn topn 0 0 0 0 0 0 0 0 0 vref vdd 0 cdac

* AC probes on the bottom plates, at vref as the pull-ups hold them with every bit low. The
* capacitors and the comparator are measured in one run so that both see one mismatch draw.
Vp8 xarrayp.bp8 0 dc {vref} ac 0
Vp7 xarrayp.bp7 0 dc {vref} ac 0
Vp6 xarrayp.bp6 0 dc {vref} ac 0
Vp5 xarrayp.bp5 0 dc {vref} ac 0
Vp4 xarrayp.bp4 0 dc {vref} ac 0
Vp3 xarrayp.bp3 0 dc {vref} ac 0
Vp2 xarrayp.bp2 0 dc {vref} ac 0
Vp1 xarrayp.bp1 0 dc {vref} ac 0
Vp0 xarrayp.bp0 0 dc {vref} ac 0
Vn8 xarrayn.bp8 0 dc {vref} ac 0
Vn7 xarrayn.bp7 0 dc {vref} ac 0
Vn6 xarrayn.bp6 0 dc {vref} ac 0
Vn5 xarrayn.bp5 0 dc {vref} ac 0
Vn4 xarrayn.bp4 0 dc {vref} ac 0
Vn3 xarrayn.bp3 0 dc {vref} ac 0
Vn2 xarrayn.bp2 0 dc {vref} ac 0
Vn1 xarrayn.bp1 0 dc {vref} ac 0
Vn0 xarrayn.bp0 0 dc {vref} ac 0

* Switches open, and one evaluation through the buffer that clkgate uses. The comparator rests
* for 5 ns first: an evaluation 1 ns after the operating point read 3.5 mV at ss_hot, while
* 5, 10 and 30 ns of rest read the same.
Vinput input 0 0.5
Rinputp input inp 500
Rinputn input inn 500
Xtrack 0 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
Vclock clocksource 0 pulse(0 {vdd} 5n 100p 100p 20n 41.67n)
Xclkc clocksource 0 0 vdd vdd clkc sky130_fd_sc_hd__clkbuf_2
Xcore inp inn topp topn track clkc outp outn vdd 0 core
Xdecide outp 0 0 vdd vdd decision sky130_fd_sc_hd__buf_2
Xbalance outn 0 0 vdd vdd balance sky130_fd_sc_hd__buf_2

.option method=gear

.control
set num_threads=1

* capacitors, with the plates held through 1 mohm so the source takes a probe's whole current
alter Rholdp = 1m
alter Rholdn = 1m
let scale = 1e15 / (2 * pi * 1e6)
foreach bit 8 7 6 5 4 3 2 1 0
  alter @vp{$bit}[acmag] = 1
  alter @vn{$bit}[acmag] = 1
  ac lin 1 1meg 1meg
  let capacitor_p = imag(i(Vsourcep)) * scale
  let capacitor_n = imag(i(Vsourcen)) * scale
  echo p{$bit}_ff = $&capacitor_p
  echo n{$bit}_ff = $&capacitor_n
  alter @vp{$bit}[acmag] = 0
  alter @vn{$bit}[acmag] = 0
  destroy all
end
alter @vref[acmag] = 1
ac lin 1 1meg 1meg
let dummy_p = imag(i(Vsourcep)) * scale
let dummy_n = imag(i(Vsourcen)) * scale
echo pd_ff = $&dummy_p
echo nd_ff = $&dummy_n
alter @vref[acmag] = 0
destroy all
alter Rholdp = 1meg
alter Rholdn = 1meg

* Thresholds by bisection, as plate differences (topp less topn) in mV. The first common mode
* searches +/-40 mV in 10 steps (78 uV), each later one +/-6 mV about the one before in 8
* steps (47 uV). A result within a step of a window's end is out of range.
* The first window is centred on 20 uV so that no step lands on exactly 0 V: a schematic with
* no mismatch is balanced there, and its latch would never leave the metastable point.
save v(decision) v(balance)
set first = 1
set centre = 0
foreach common 500 300 200 100
  if $first
    set low = -0.03998
    set high = 0.04002
    let steps = 10
  else
    let bound = $centre - 0.006
    set low = "$&bound"
    let bound = $centre + 0.006
    set high = "$&bound"
    let steps = 8
  end
  let window_low = $low
  let window_high = $high
  let width = ($high - $low) / 2^steps
  let step = 0
  while step lt steps
    let middle = ($low + $high) / 2
    let plus = $common * 1e-3 + middle / 2
    let minus = $common * 1e-3 - middle / 2
    alter Vsourcep dc = $&plus
    alter Vsourcen dc = $&minus
    tran 50p 20n
    let last = length(v(decision)) - 1
    let up = v(decision)[last] gt supply / 2
    let down = v(balance)[last] gt supply / 2
    if up = down
      echo "error: the comparator's outputs are not complementary at a $common mV common mode"
      quit 1
    end
    if up
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let threshold = ($low + $high) / 2
  if (threshold - window_low lt 1.5 * width) or (window_high - threshold lt 1.5 * width)
    echo "error: the threshold at a $common mV common mode lies outside its window"
    quit 1
  end
  set centre = "$&threshold"
  set first = 0
  let threshold_mv = threshold * 1e3
  echo threshold_{$common}_mv = $&threshold_mv
end
.endc
.end
