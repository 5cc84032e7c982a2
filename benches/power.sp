* power: alternating writes and reads of complementary words at 100 MHz through the controller

.include $ROOT/cells/wellsleep.sp
.include $ROOT/benches/host/harness.sp
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/host/wellsleep_host.vvp" "+power"] delay={clock_to_q}

* KLU cuts the busy cycles' time by a fifth on this 3000-device matrix. The
* default reltol halves the run at tt and moves active_uw from 137.4 to 137.0.
.option klu reltol=1e-3

.control
* XSPICE parts would cut trtol to 1 for the whole deck, which doubles the
* time points of the macro. The stepped supply ramp lets it stay at 7.
set xtrtol=7
save clk mark done vdd vdda i(vdd) i(vdda) v(xdut.sramvss)
tran 10p 490n 0 5n uic
let power = -(v(vdd) * i(vdd) + v(vdda) * i(vdda))
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(mark) v(done) power v(xdut.sramvss)
.endc

.end
