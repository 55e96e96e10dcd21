minimum inverter switching point
* ----------------------------------------------------------------------------
* inverter.sp    switching point of a minimum inverter
* ----------------------------------------------------------------------------

VDD     vdd     0       {vdd}
VIN     in      0       0

XN      out     in      0       0       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP      out     in      vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.dc VIN 0 {vdd} 1m
.meas dc switch_v when v(out)=v(in)
.end
