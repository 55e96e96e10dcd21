* ----------------------------------------------------------------------------
* timing_control.spice    input latches, clock and access timing
* ----------------------------------------------------------------------------

* ============================================================================
* Gates
* ============================================================================

.subckt timing_control_inv A Y VDD VSS
* minimum NMOS, PMOS twice as wide for about equal edges; loads are a few gates
XN      Y    A    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP      Y    A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control_inv

.subckt timing_control_nand2 A B Y VDD VSS
* series NMOS doubled so the stack pulls down like the inverter
XNA     Y    A    NS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB     NS   B    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA     Y    A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB     Y    B    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control_nand2

.subckt timing_control_nand3 A B C Y VDD VSS
* three series NMOS at three times minimum, parallel PMOS at the inverter's width
XNA     Y    A    N1   VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XNB     N1   B    N2   VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XNC     N2   C    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XPA     Y    A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB     Y    B    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC     Y    C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control_nand3

.subckt timing_control_nand3_wide A B C Y VDD VSS
* stack at 2.5 um for the four 4 um enable gates and 6 fF of wire on WLENB
XNA     Y    A    N1   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XNB     N1   B    N2   VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XNC     N2   C    VSS  VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
* only A ends the access, so only its PMOS is widened, to 2.0; the others
* stay at the inverter's width
XPA     Y    A    VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XPB     Y    B    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC     Y    C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control_nand3_wide

.subckt timing_control_nor2 A B Y VDD VSS
* two series PMOS at twice the inverter's width, so the rise matches
XNA     Y    A    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB     Y    B    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA     PS   A    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB     Y    B    PS   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends timing_control_nor2

* Long-channel inverter for the delay chains. L = 1 gives a stage delay of
* several gate delays with few devices and little switching current.
.subckt timing_control_delay A Y VDD VSS
XN      Y    A    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP      Y    A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control_delay

* Shorter stage for the precharge hold-off, which only has to outlast the
* wordline fall
.subckt timing_control_delay_short A Y VDD VSS
XN      Y    A    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP      Y    A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control_delay_short

* ============================================================================
* Input latch
* ============================================================================
* Transparent while CK is low, holding while CK is high. Q follows D, QB is
* its complement. Minimum transmission gates: each drives one inverter input,
* and the feedback gate only has to hold the node.

.subckt timing_control_latch D Q QB CK CKB VDD VSS
XNI     D    CKB  X    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI     D    CK   X    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINV1   X    QB   VDD  VSS timing_control_inv
XINV2   QB   Q    VDD  VSS timing_control_inv
XNF     Q    CK   X    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF     Q    CKB  X    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends timing_control_latch

* ============================================================================
* Timing control
* ============================================================================

.subckt timing_control CLK CEN WEN TM A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ RA2 RA3 RA4 RA5 WLENB PRE_B EQB SAE RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3
+ WD0 WD1 WD2 WD3 VDD VSS

* clock buffer, three stages into the 15 fF internal clock and 13 latches
XNCK0   CKB  CLK  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPCK0   CKB  CLK  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNCK1   CKI  CKB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPCK1   CKI  CKB  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNCK2   CKIB CKI  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPCK2   CKIB CKI  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* internal clock, wire estimate
CWCK    CKI  VSS  15f

* input latches
XLCEN   CEN  CENL CENLB CKI CKIB VDD VSS timing_control_latch
XLWEN   WEN  WENL WENLB CKI CKIB VDD VSS timing_control_latch
XLTM    TM   TML  TMLB  CKI CKIB VDD VSS timing_control_latch
XLA0    A0   A0L  A0LB  CKI CKIB VDD VSS timing_control_latch
XLA1    A1   A1L  A1LB  CKI CKIB VDD VSS timing_control_latch
XLA2    A2   RA2  A2LB  CKI CKIB VDD VSS timing_control_latch
XLA3    A3   RA3  A3LB  CKI CKIB VDD VSS timing_control_latch
XLA4    A4   RA4  A4LB  CKI CKIB VDD VSS timing_control_latch
XLA5    A5   RA5  A5LB  CKI CKIB VDD VSS timing_control_latch
XLD0    D0   WD0  D0LB  CKI CKIB VDD VSS timing_control_latch
XLD1    D1   WD1  D1LB  CKI CKIB VDD VSS timing_control_latch
XLD2    D2   WD2  D2LB  CKI CKIB VDD VSS timing_control_latch
XLD3    D3   WD3  D3LB  CKI CKIB VDD VSS timing_control_latch

* ============================================================================
* Access and precharge release
* ============================================================================
* ACT is the enabled high phase, taken from the first clock stage.
XACT    CKB  CENL ACT  VDD VSS timing_control_nor2

* PRE_B and EQB rise with ACT but fall only after the ACT delay, so the
* wordline, SAE and read selects are already off when precharge returns.
XDP1    ACT  AD1  VDD  VSS timing_control_delay_short
XDP2    AD1  ACTD VDD  VSS timing_control_delay_short
XPREN   ACT  ACTD PREX VDD VSS timing_control_nor2

* PRE_B drives 48 precharge gates (about 45 fF), EQB eight input equalizers
XNPRE   PRE_B PREX VSS VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XPPRE   PRE_B PREX VDD VDD sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XNEQ    EQB  PREX VSS  VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPEQ    EQB  PREX VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* G is the access gated by the released precharge, so no wordline, write
* select or SAE can start while the bitlines are still being pulled up
XGO     ACT  PRE_B GOB VDD VSS timing_control_nand2
XGOI    GOB  GO   VDD  VSS timing_control_inv

* ============================================================================
* Wordline enable
* ============================================================================
* WLENB gates the four high predecode lines in the decoder. In trim mode TMLB
* holds it high, so every predecode line and wordline stays low.
XWLG    ACT  PRE_B TMLB WLENB VDD VSS timing_control_nand3_wide

* ============================================================================
* Read and write flags, column decode
* ============================================================================
XWR     WENL TML  WR   VDD VSS timing_control_nor2
XRD     WR   RD   VDD  VSS timing_control_inv

XRS0    RD   A1LB A0LB RSL0B VDD VSS timing_control_nand3
XRS1    RD   A1LB A0L  RSL1B VDD VSS timing_control_nand3
XRS2    RD   A1L  A0LB RSL2B VDD VSS timing_control_nand3
XRS3    RD   A1L  A0L  RSL3B VDD VSS timing_control_nand3
XRI0    RSL0B RSL0 VDD VSS timing_control_inv
XRI1    RSL1B RSL1 VDD VSS timing_control_inv
XRI2    RSL2B RSL2 VDD VSS timing_control_inv
XRI3    RSL3B RSL3 VDD VSS timing_control_inv

XWS0    WR   A1LB A0LB WSL0B VDD VSS timing_control_nand3
XWS1    WR   A1LB A0L  WSL1B VDD VSS timing_control_nand3
XWS2    WR   A1L  A0LB WSL2B VDD VSS timing_control_nand3
XWS3    WR   A1L  A0L  WSL3B VDD VSS timing_control_nand3

* ============================================================================
* Column selects
* ============================================================================
XRSB0   GO   RSL0 RSB0 VDD VSS timing_control_nand2
XRSB1   GO   RSL1 RSB1 VDD VSS timing_control_nand2
XRSB2   GO   RSL2 RSB2 VDD VSS timing_control_nand2
XRSB3   GO   RSL3 RSB3 VDD VSS timing_control_nand2

XWSD0   GOB  WSL0B WS0 VDD VSS timing_control_nor2
XWSD1   GOB  WSL1B WS1 VDD VSS timing_control_nor2
XWSD2   GOB  WSL2B WS2 VDD VSS timing_control_nor2
XWSD3   GOB  WSL3B WS3 VDD VSS timing_control_nor2

* ============================================================================
* Sense enable
* ============================================================================
* The chain sets the bitline split at SAE. It tracks logic, not cell
* current, so it is sized at slow NMOS, 1.5 V, 0 C where the split is least.
XDS1    GO   SD1  VDD  VSS timing_control_delay
XDS2    SD1  SDLY VDD  VSS timing_control_delay

* SAE drives four tails of 4 um and 8 fF of wire, about 25 fF
XSAG    GO   RD   SDLY SAEB VDD VSS timing_control_nand3
XNSA    SAE  SAEB VSS  VSS sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XPSA    SAE  SAEB VDD  VDD sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58

.ends timing_control
