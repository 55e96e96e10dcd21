* ----------------------------------------------------------------------------
* macro_io.spice    bench drivers and loads around the macro
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies
* ============================================================================
* The macro's own supply sources are in each bench, so that its current is
* measured apart from the bench drivers and loads.
vbench  vbench 0 {vdd}

* ============================================================================
* Input drivers
* ============================================================================
xbclk  clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbcen  cen_in 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbwen  wen_in 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xba0   a0_in  0 0 vbench vbench a0  sky130_fd_sc_hd__buf_2
xba1   a1_in  0 0 vbench vbench a1  sky130_fd_sc_hd__buf_2
xba2   a2_in  0 0 vbench vbench a2  sky130_fd_sc_hd__buf_2
xba3   a3_in  0 0 vbench vbench a3  sky130_fd_sc_hd__buf_2
xba4   a4_in  0 0 vbench vbench a4  sky130_fd_sc_hd__buf_2
xba5   a5_in  0 0 vbench vbench a5  sky130_fd_sc_hd__buf_2
xbd0   d0_in  0 0 vbench vbench d0  sky130_fd_sc_hd__buf_2
xbd1   d1_in  0 0 vbench vbench d1  sky130_fd_sc_hd__buf_2
xbd2   d2_in  0 0 vbench vbench d2  sky130_fd_sc_hd__buf_2
xbd3   d3_in  0 0 vbench vbench d3  sky130_fd_sc_hd__buf_2

* ============================================================================
* Output loads
* ============================================================================
xlq0  q0 0 0 vbench vbench qload0 sky130_fd_sc_hd__inv_2
xlq1  q1 0 0 vbench vbench qload1 sky130_fd_sc_hd__inv_2
xlq2  q2 0 0 vbench vbench qload2 sky130_fd_sc_hd__inv_2
xlq3  q3 0 0 vbench vbench qload3 sky130_fd_sc_hd__inv_2
cq0   q0 0 5f
cq1   q1 0 5f
cq2   q2 0 5f
cq3   q3 0 5f
