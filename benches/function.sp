* function: checkerboard and inverse written, slept, woken and read back through the controller

.include $ROOT/cells/wellsleep.sp
.include $ROOT/benches/host/harness.sp
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/host/wellsleep_host.vvp" "+function"] delay={clock_to_q}

.control
* XSPICE parts would cut trtol to 1 for the whole deck, which triples the
* time points of the macro; the bridges set their own breakpoints anyway.
set xtrtol=7
save clk sleep bias_ok waiting done v(xdut.sramvss)
let half = supply / 2
let checkpoint = 100e-6
let limit = 40e-3
let resume_level = 0
let reference_time = -1
let reference_level = 0
let dwells = 0
let wake_time = vector(2)
let settled = vector(2)

* The transient pauses at every checkpoint. While the host holds the clock in a
* sleep, the dwell ends once SramVSS has moved less than 1 mV since the last
* checkpoint, and the deck toggles resume to wake the macro.
let next = checkpoint
stop when time > $&next
tran 1n 40m 0 10u uic
while 1
  let last = length(time) - 1
  let now = time[last]
  if v(done)[last] > half
    break
  end
  if now > limit - checkpoint
    echo "function: the host did not finish within the run"
    break
  end
  if v(waiting)[last] > half
    let level = v(xdut.sramvss)[last]
    if reference_time < 0
      let reference_time = now
      let reference_level = level
    else
      if abs(level - reference_level) < 1e-3 and dwells < 2
        let wake_time[dwells] = now
        let settled[dwells] = level
        let dwells = dwells + 1
        let resume_level = supply - resume_level
        alter vresume dc = $&resume_level
        let reference_time = -1
      else
        let reference_time = now
        let reference_level = level
      end
    end
  else
    let reference_time = -1
  end
  let next = now + checkpoint
  delete all
  stop when time > $&next
  resume
end

* dwell from sleep at the macro pin to the settled check, and the level reached
if dwells = 2
  meas tran sleep_first when v(sleep)=half rise=1
  meas tran sleep_second when v(sleep)=half rise=2
  let dwell_checker_us = (wake_time[0] - sleep_first) * 1e6
  let dwell_inverse_us = (wake_time[1] - sleep_second) * 1e6
  let sramvss_checker_mv = settled[0] * 1e3
  let sramvss_inverse_mv = settled[1] * 1e3
  print dwell_checker_us dwell_inverse_us sramvss_checker_mv sramvss_inverse_mv
  meas tran bias_ok_us when v(bias_ok)=half rise=1
  let bias_ok_us = bias_ok_us * 1e6
  print bias_ok_us
end
.endc

.end
