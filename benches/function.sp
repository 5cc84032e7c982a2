* function: checkerboard and inverse written, slept, woken and read back through the controller

.include $ROOT/cells/wellsleep.sp
.include $ROOT/benches/host/harness.sp
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/host/wellsleep_host.vvp" "+function"] delay={clock_to_q}

* Almost all of the CPU time goes into the busy cycles, at about 100 ms a time
* point, nearly all of it in device evaluation. This bench counts bit errors
* and times nothing, so it runs at reltol 3e-4 rather than the project's 1e-4.
* At 1e-3 the generator's start-up stopped the run with a time step too small
* (ff and sf, and tt with trtol 3), because the self-cascode's inner nodes
* move by most of a volt in a few steps when the start node releases.
* Trapezoidal integration, which saves the read bench a fifth, stopped here at
* tt in the first write cycles with a time step too small.
.option klu reltol=3e-4

.control
* XSPICE parts would cut trtol to 1 for the whole deck. The bridges set their
* own breakpoints, so the time step is already held at every edge. A trtol of
* 15 saved another fifth but stopped in a read at tt and sf with a time step
* too small.
set xtrtol=7
save clk sleep bias_ok waiting done v(xdut.sramvss)
let half = supply / 2

* one run to the host's end, never paused, since a resumed transient flipped
* every cell of the sleeping array at ss
stop when v(done) > $&half
tran 1n 40m 0 10u uic
let last = length(time) - 1
if v(done)[last] < half
  echo "function: the host did not finish within the run"
else
  meas tran sleep_checker when v(sleep)=half rise=1
  meas tran wake_checker when v(waiting)=half fall=1
  meas tran sleep_inverse when v(sleep)=half rise=2
  meas tran wake_inverse when v(waiting)=half fall=2
  meas tran settled_checker find v(xdut.sramvss) at=wake_checker
  meas tran settled_inverse find v(xdut.sramvss) at=wake_inverse
  meas tran bias_ok_at when v(bias_ok)=half rise=1
  let dwell_checker_us = (wake_checker - sleep_checker) * 1e6
  let dwell_inverse_us = (wake_inverse - sleep_inverse) * 1e6
  let sramvss_checker_mv = settled_checker * 1e3
  let sramvss_inverse_mv = settled_inverse * 1e3
  let bias_ok_us = bias_ok_at * 1e6
  print dwell_checker_us dwell_inverse_us sramvss_checker_mv sramvss_inverse_mv bias_ok_us
end
.endc

.end
