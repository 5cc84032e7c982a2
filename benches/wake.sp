* wake: the macro asleep at its settled level, released by a read through the controller

.include $ROOT/cells/wellsleep.sp
.include $ROOT/benches/host/harness.sp
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/host/wellsleep_host.vvp" "+wake"] delay={clock_to_q}

.control
* XSPICE parts would cut trtol to 1 for the whole deck, which triples the
* time points of the macro; the bridges set their own breakpoints anyway.
set xtrtol=7
save clk ce we sleep waiting done vdd vdda v(xdut.sramvss) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = supply / 2
let checkpoint = 100e-6
let limit = 40e-3
let reference_time = -1
let reference_level = 0
let released = 0
let wake_time = 0
let settled = 0

* The transient pauses at every checkpoint. While the host holds the clock in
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
    echo "wake: the host did not finish within the run"
    break
  end
  if v(waiting)[last] > half and released = 0
    let level = v(xdut.sramvss)[last]
    if reference_time < 0
      let reference_time = now
      let reference_level = level
    else
      if abs(level - reference_level) < 1e-3
        let wake_time = now
        let settled = level
        let released = 1
        alter vresume dc = $&supply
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

if released = 1
  meas tran sleep_start when v(sleep)=half rise=1
  let dwell_us = (wake_time - sleep_start) * 1e6
  let sramvss_mv = settled * 1e3
  print dwell_us sramvss_mv
end
let cell = v(vdda) - v(xdut.sramvss)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(ce) v(we) v(sleep) v(done) cell v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
