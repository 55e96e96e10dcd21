gamsram checkerboard bench
* ----------------------------------------------------------------------------
* checkerboard.sp    every word written and read back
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

.include $ROOT/benches/stimulus/checkerboard.spice
.include $ROOT/benches/stimulus/array_zero_ic.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd) i(vmacro)
* KLU factors the whole-macro matrix in about 60 % of the time of the
* default solver, with the same figures
.options klu
* Device bypass saves about a quarter of the CPU. It raised the read energy
* at tt by 0.004 pJ and left the bit errors at zero.
.options bypass=1
.tran 0.5n {stop_ns*1n}

* ============================================================================
* Read energy
* ============================================================================
* Taken over the 64 checkerboard reads, leakage included, from the macro's
* own supply only.
.meas tran read_charge integ i(vmacro) from={first_read_ns*1n} to={(first_read_ns+64*12)*1n}

* The 64 reads give Q0 exactly 49 edges (three in each row and one into the
* first). Fewer means that the macro did not read, and the missing crossing
* then voids the energy figure instead of letting an idle run pass.
.meas tran read_edges when v(q0)={vdd/2} cross=49 td={first_read_ns*1n}
.meas tran read_energy_pj param='-read_charge*vdd/64*1e12 + 0*read_edges'

.control
set wr_singlescale
set wr_vecnames
run
wrdata checkerboard.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd)
quit
.endc
.end
