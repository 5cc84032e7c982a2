* wake: the macro asleep at its settled level, released by a read through the controller

.include $ROOT/cells/wellsleep.sp
.include $ROOT/benches/host/harness.sp
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/host/wellsleep_host.vvp" "+wake"] delay={clock_to_q}

* KLU took a quarter off the run at ss and left every figure where it was.
.option klu

.control
* XSPICE parts would cut trtol to 1 for the whole deck, which triples the
* time points of the macro; the bridges set their own breakpoints anyway.
set xtrtol=7
save clk ce we sleep waiting done vdd vdda v(xdut.sramvss) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = supply / 2

* one run to the host's end, never paused, since a resumed transient flipped
* every cell of the sleeping array at ss
stop when v(done) > $&half
tran 1n 40m 0 10u uic
let last = length(time) - 1
if v(done)[last] < half
  echo "wake: the host did not finish within the run"
else
  meas tran sleep_start when v(sleep)=half rise=1
  meas tran release when v(waiting)=half fall=1
  meas tran settled find v(xdut.sramvss) at=release
  let dwell_us = (release - sleep_start) * 1e6
  let sramvss_mv = settled * 1e3
  print dwell_us sramvss_mv
end
let cell = v(vdda) - v(xdut.sramvss)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(ce) v(we) v(sleep) v(done) cell v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
