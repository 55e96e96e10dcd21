gamsram standby bench
* ----------------------------------------------------------------------------
* standby.sp    idle current holding the checkerboard
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/gamsram.spice
.include $ROOT/benches/stimulus/standby_ic.spice
.include $ROOT/benches/stimulus/standby_save.spice

vmacro  vdd    0 {vdd}
vbench  vbench 0 {vdd}

* ============================================================================
* Idle inputs
* ============================================================================
* CLK low and CEN high, every other input low, through kit drivers
vclk   clk_in 0 0
vcen   cen_in 0 {vdd}
xbclk  clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbcen  cen_in 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbtie  0      0 0 vbench vbench low sky130_fd_sc_hd__buf_2

xdut clk cen low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ q0 q1 q2 q3 vdd 0 gamsram

xlq0  q0 0 0 vbench vbench qload0 sky130_fd_sc_hd__inv_2
xlq1  q1 0 0 vbench vbench qload1 sky130_fd_sc_hd__inv_2
xlq2  q2 0 0 vbench vbench qload2 sky130_fd_sc_hd__inv_2
xlq3  q3 0 0 vbench vbench qload3 sky130_fd_sc_hd__inv_2
cq0   q0 0 5f
cq1   q1 0 5f
cq2   q2 0 5f
cq3   q3 0 5f

.tran 1n 100n

* ============================================================================
* Current and node check
* ============================================================================
* Averaged over the last 50 ns, after the power-up edges have settled
.meas tran idle_a avg i(vmacro) from=50n to=100n
.meas tran idle_ua param='-idle_a*1e6'
.control
set filetype=ascii
run
write standby.raw
quit
.endc
.end
