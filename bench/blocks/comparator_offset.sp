comparator offset under mismatch, by bisection on the input

.option num_threads=1
.csparam supply={vdd}

vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 1n 100p 100p 20.73n 41.67n)

* plates set by the sources at the operating point, floating in the decision
vsrcp srcp 0 0.5
vsrcn srcn 0 0.5
xcapp inp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
xcapn inn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=512 m=512
rholdp srcp inp 1G
rholdn srcn inn 1G

xgate clkin vdd 0 0 vdd vdd clk sky130_fd_sc_hd__dlclkp_1
xdut inp inn clk outp outn vdd 0 comparator
xbufp outp 0 0 vdd vdd bufp sky130_fd_sc_hd__buf_2
xbufn outn 0 0 vdd vdd bufn sky130_fd_sc_hd__buf_2

.save v(outp) v(outn)

* bisection over +-60 mV in 14 steps, to 7 uV. A result at either end is out of range.
.control
foreach cm 0.5 0.1
  set low = -0.06
  set high = 0.06
  repeat 14
    let mid = ($low + $high)/2
    let vp = $cm + mid/2
    let vn = $cm - mid/2
    alter vsrcp dc = $&vp
    alter vsrcn dc = $&vn
    tran 20p 20n
    let last = length(v(outp)) - 1
    let up = v(outp)[last] gt supply/2
    let down = v(outn)[last] gt supply/2
    if up = down
      echo "error: outputs not complementary"
      quit 1
    end
    if up
      set high = "$&mid"
    else
      set low = "$&mid"
    end
    destroy all
  end
  let offset = ($low + $high)/2*1e3
  if abs(offset) gt 59
    echo "error: offset out of range"
    quit 1
  end
  if $cm = 0.5
    echo "offset_cm05_mv = $&offset"
  else
    echo "offset_cm01_mv = $&offset"
  end
end
.endc

.end
