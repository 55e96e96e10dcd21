* ----------------------------------------------------------------------------
* column_mux.spice    4:1 read and write column mux, write driver
* ----------------------------------------------------------------------------

.subckt column_mux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSB0 RSB1 RSB2 RSB3
+ WS0 WS1 WS2 WS3 D SA SAB VDD VSS

* ============================================================================
* Read pass gates
* ============================================================================
* 1.68 um: the amplifier decides through these gates, and the kickback of
* its tail flows back through them, so the mismatch of their resistance is
* an offset of each column position that one trim code cannot cancel. That
* offset falls as W^-1.5; at 1.68 um it is about 1.4 mV RMS at ss against
* 3.2 mV at 0.84 um. The input (about 10 fF) settles to the bitline in ps.
XR0     BL0  RSB0 SA   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR0B    BLB0 RSB0 SAB  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR1     BL1  RSB1 SA   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR1B    BLB1 RSB1 SAB  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR2     BL2  RSB2 SA   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR2B    BLB2 RSB2 SAB  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR3     BL3  RSB3 SA   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR3B    BLB3 RSB3 SAB  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ============================================================================
* Write pass gates
* ============================================================================
* 1.0 um so that the pass gate and driver stack pull a 20 fF bitline below
* the cell trip point well before the access device starts to matter
XW0     BL0  WS0  DBL  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW0B    BLB0 WS0  DBLB VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW1     BL1  WS1  DBL  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW1B    BLB1 WS1  DBLB VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW2     BL2  WS2  DBL  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW2B    BLB2 WS2  DBLB VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW3     BL3  WS3  DBL  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XW3B    BLB3 WS3  DBLB VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ============================================================================
* Write enable
* ============================================================================
* WE is the OR of the four selects. Both driver outputs idle high, so the
* write pass gates see no drain-source voltage in standby or during reads.
XNWE0   WEB  WS0  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNWE1   WEB  WS1  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNWE2   WEB  WS2  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNWE3   WEB  WS3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPWE0   PW1  WS0  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWE1   PW2  WS1  PW1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWE2   PW3  WS2  PW2  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWE3   WEB  WS3  PW3  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XNWI    WE   WEB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPWI    WE   WEB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* data inverter
XNDI    DB   D    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI    DB   D    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ============================================================================
* Write driver
* ============================================================================
* NAND2 per side, 2.0 um series pull-down so the stack is about as strong as
* the pass gate. DBL goes low for D = 0 and DBLB for D = 1.
XNBL1   DBL  WE   NBL  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNBL2   NBL  DB   VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XPBL1   DBL  WE   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBL2   DBL  DB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XNBB1   DBLB WE   NBB  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNBB2   NBB  D    VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XPBB1   DBLB WE   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBB2   DBLB D    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends column_mux
