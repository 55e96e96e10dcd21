* ----------------------------------------------------------------------------
* bitcell.spice    6T SRAM bitcell, cell ratio 2
* ----------------------------------------------------------------------------

.subckt bitcell BL BLB WL Q QB VDD VSS

* ============================================================================
* Pull-down, cell ratio 2 against the access devices
* ============================================================================
* W/L 4 against the access W/L 2. L = 0.3 keeps the mismatch and leakage down.
Xpd_q   Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xpd_qb  QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* ============================================================================
* Pull-up
* ============================================================================
* Long and narrow so that the access device wins a write at slow NMOS, fast PMOS
Xpu_q   Q   QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpu_qb  QB  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ============================================================================
* Access
* ============================================================================
* W/L 2 at L = 0.3, wide enough to hold the access mismatch near 17 mV
Xpg_q   BL  WL  Q   VSS sky130_fd_pr__nfet_01v8 w=0.6  l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xpg_qb  BLB WL  QB  VSS sky130_fd_pr__nfet_01v8 w=0.6  l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends bitcell
