gamsram read energy by block
* ----------------------------------------------------------------------------
* energy.sp    read energy split by block
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/gamsram_probe.spice
.include $ROOT/benches/macro_io.spice

* ============================================================================
* Macro, one supply a block
* ============================================================================
vtiming    vdd_timing    0 {vdd}
vdecoder   vdd_decoder   0 {vdd}
varray     vdd_array     0 {vdd}
vprecharge vdd_precharge 0 {vdd}
vmux       vdd_mux       0 {vdd}
vsense     vdd_sense     0 {vdd}
xdut clk cen wen 0 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 vdd_timing vdd_decoder vdd_array vdd_precharge vdd_mux vdd_sense 0 gamsram_probe

.include $ROOT/benches/stimulus/energy.spice
.include $ROOT/benches/stimulus/array_zero_ic.spice

.save v(clk) v(q0) v(q1) v(q2) v(q3) i(vtiming) i(vdecoder) i(varray) i(vprecharge) i(vmux) i(vsense)
* KLU factors the whole-macro matrix in about 60 % of the time of the
* default solver, with the same figures
.options klu
.tran 0.5n {stop_ns*1n}

* ============================================================================
* Energy over the eight timed reads
* ============================================================================
.meas tran q_timing    integ i(vtiming)    from={first_read_ns*1n} to={last_read_ns*1n}
.meas tran q_decoder   integ i(vdecoder)   from={first_read_ns*1n} to={last_read_ns*1n}
.meas tran q_array     integ i(varray)     from={first_read_ns*1n} to={last_read_ns*1n}
.meas tran q_precharge integ i(vprecharge) from={first_read_ns*1n} to={last_read_ns*1n}
.meas tran q_mux       integ i(vmux)       from={first_read_ns*1n} to={last_read_ns*1n}
.meas tran q_sense     integ i(vsense)     from={first_read_ns*1n} to={last_read_ns*1n}
.meas tran timing_pj    param='-q_timing*vdd/read_cycles*1e12'
.meas tran decoder_pj   param='-q_decoder*vdd/read_cycles*1e12'
.meas tran array_pj     param='-q_array*vdd/read_cycles*1e12'
.meas tran precharge_pj param='-q_precharge*vdd/read_cycles*1e12'
.meas tran mux_pj       param='-q_mux*vdd/read_cycles*1e12'
.meas tran sense_pj     param='-q_sense*vdd/read_cycles*1e12'
.meas tran total_pj     param='timing_pj+decoder_pj+array_pj+precharge_pj+mux_pj+sense_pj'

.control
run
quit
.endc
.end
