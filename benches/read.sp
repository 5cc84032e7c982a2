* read: complementary words written and read back to back through the controller

.include $ROOT/cells/wellsleep.sp
.include $ROOT/benches/host/harness.sp
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/host/wellsleep_host.vvp" "+read"] delay={clock_to_q}

* KLU cuts the busy cycles' time by a fifth on this 3000-device matrix.
* reltol 3e-4 takes a third fewer iterations than the project's 1e-4 on the
* extracted array and reads access_ns at ss 25 ps later (3.2395 against
* 3.2145 ns), the slow side. The default 1e-3 moved it by 0.12 ns.
* Trapezoidal integration takes another fifth fewer time points than the
* project's gear and reads 3.2329 ns at ss, with all eleven runs at ss
* reading every bit.
.option klu reltol=3e-4 method=trap

.control
* XSPICE parts would cut trtol to 1 for the whole deck, which doubles the
* time points of the macro. With the stepped supply ramp, 7 ran all eleven
* runs at ss in a quarter less time than 3, with access_ns within 0.4%, but
* with the live reference mismatch sample 6 stopped in the ramp at 7 (time
* step too small at 119 ns) and runs at 5.
set xtrtol=5
save clk ce we mark done vdd v(xdut.sramvss) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 440n 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(ce) v(we) v(mark) v(done) v(xdut.sramvss) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
