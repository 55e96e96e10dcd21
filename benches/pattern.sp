gamsram pattern bench
* ----------------------------------------------------------------------------
* pattern.sp    checkerboard and inverse over 16 rows
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/gamsram.spice
.include $ROOT/benches/macro_io.spice

* ============================================================================
* Macro
* ============================================================================
* Trim mode off and every trim pin at code zero: the bench has no mismatch.
vmacro vdd 0 {vdd}
xdut clk cen wen 0 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 vdd 0 gamsram

.include $ROOT/benches/stimulus/pattern.spice

* every cell starts at zero, so no latch sits at its switching point
.include $ROOT/benches/stimulus/array_zero_ic.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd) v(xdut.wl4) v(xdut.sae)
* KLU factors the whole-macro matrix in about 60 % of the time of the
* default solver, with the same figures
.options klu
* Device bypass saves about a fifth of the CPU. It moved wordline-to-SAE by
* 0.6 ps at ss and 0.2 ps at slow_n_cold, and read access by 1.1 ps at most.
.options bypass=1
.tran 0.5n {stop_ns*1n}

* ============================================================================
* Wordline to SAE
* ============================================================================
* Taken on the untimed read of row 4 at 208 ns. The bitcell bench's read
* split is held against this delay at slow_n_cold.
.meas tran wl_to_sae trig v(xdut.wl4) val={vdd/2} rise=1 td=207n
+                     targ v(xdut.sae)  val={vdd/2} rise=1 td=207n
.meas tran wl_to_sae_ns param='wl_to_sae*1e9'

.control
set wr_singlescale
set wr_vecnames
run
wrdata pattern.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd)
quit
.endc
.end
