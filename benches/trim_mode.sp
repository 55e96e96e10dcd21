gamsram trim mode bench
* ----------------------------------------------------------------------------
* trim_mode.sp    trim-mode accesses on the whole macro
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/gamsram.spice
.include $ROOT/benches/macro_io.spice

* ============================================================================
* Macro
* ============================================================================
* Amplifiers 0 and 1 stay at code zero. Amplifier 2 has full scale on the SA
* side (Q2 = 1 in trim mode) and amplifier 3 full scale on the SAB side
* (Q3 = 0), so their trim-mode answers are known without mismatch.
vmacro vdd 0 {vdd}
xbtm   tm_in 0 0 vbench vbench tm sky130_fd_sc_hd__buf_2
xdut clk cen wen tm a0 a1 a2 a3 a4 a5 d0 d1 d2 d3
+ 0 0 0 0  0 0 0 0  vbench vbench vbench 0  vbench vbench vbench vbench
+ q0 q1 q2 q3 vdd 0 gamsram

.include $ROOT/benches/stimulus/trim_mode.spice
.include $ROOT/benches/stimulus/array_zero_ic.spice

.save v(clk) v(tm) v(q0) v(q1) v(q2) v(q3) v(vdd) v(xdut.sae)
.save v(xdut.wl0)  v(xdut.wl1)  v(xdut.wl2)  v(xdut.wl3)
.save v(xdut.wl4)  v(xdut.wl5)  v(xdut.wl6)  v(xdut.wl7)
.save v(xdut.wl8)  v(xdut.wl9)  v(xdut.wl10) v(xdut.wl11)
.save v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
* With the default trtol the amplifiers resolved in two 0.15 ns steps, and
* after a read a full-scale trim lost to that error in the next trim-mode
* access. trtol=1 resolves the decision for about 45 % more CPU.
.options trtol=1 klu
* Device bypass saves about a fifth of the CPU. At ss it moved the wordline
* peak by 2 uV, and the code-zero amplifiers, whose answer is the simulator's
* rounding, answered 1 in more accesses (Q0 3 of 8 against 1, Q1 4 against 2).
.options bypass=1
.tran 0.5n {stop_ns*1n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata trim_mode.dat v(clk) v(tm) v(q0) v(q1) v(q2) v(q3) v(vdd) v(xdut.sae)
+ v(xdut.wl0)  v(xdut.wl1)  v(xdut.wl2)  v(xdut.wl3)  v(xdut.wl4)  v(xdut.wl5)
+ v(xdut.wl6)  v(xdut.wl7)  v(xdut.wl8)  v(xdut.wl9)  v(xdut.wl10) v(xdut.wl11)
+ v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
quit
.endc
.end
