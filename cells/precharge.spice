* ----------------------------------------------------------------------------
* precharge.spice    PMOS bitline precharge and equalizer
* ----------------------------------------------------------------------------

.subckt precharge BL BLB PRE_B VDD

* pull-ups
* 0.84 um restores a fully discharged 20 fF bitline well inside the 4 ns low
* phase at 1.5 V, 0 C, and keeps the PRE_B load at 48 small gates
XP_BL   BL   PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP_BLB  BLB  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalizer
* only has to cancel the pull-up mismatch, so half width
XP_EQ   BL   PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends precharge
