* ----------------------------------------------------------------------------
* precharge.spice    PMOS bitline precharge and equalizer
* ----------------------------------------------------------------------------

.subckt precharge BL BLB PRE_B VDD

* pull-ups
* 0.42 um restores a fully discharged 20 fF bitline well inside the 4 ns low
* phase at 1.5 V, 0 C. The PRE_B load of 48 gates is kept small, so its
* charge pays for the wider read pass gates of the column mux.
XP_BL   BL   PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP_BLB  BLB  PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equalizer
* only has to cancel the pull-up mismatch, so minimum width
XP_EQ   BL   PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends precharge
