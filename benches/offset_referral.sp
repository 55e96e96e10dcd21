gamsram offset referral of the sense-amplifier device groups
* ----------------------------------------------------------------------------
* offset_referral.sp    input-referred offset of one shifted device
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Parameters
* ============================================================================
* The read path of the trim step bench, with a copy of the bank whose
* amplifiers carry a DC source in series with one gate. group picks the
* device (0 for none) and shift is the source, so the change of the toggle
* split over shift is that device's referral to the input. All four
* amplifiers carry the same shift, because amplifiers that decide
* differently move each other's toggle split by a few mV.
*
*   group  shifted gate
*   1      XIN1, input pair
*   2      XLN1, NMOS latch pair
*   3      XLP1, PMOS latch pair
*   4      XRS1, output reset
*   5      XRS3, internal node reset
*   6      XEQ1, input equalizer
*   7      XTAIL, tail
*   8      XTP0, one trim unit on the SA side, off at code zero
*   9      XBN, output inverter on OUTN (both of its devices)
*
* c<n> is TRIM[n]. r<k>s<i> is the split asked of amplifier i in read k, as
* the volts that the coupling source steps (positive lowers BLB, so SA > SAB).
* centre<i> is the middle of the bisection window of amplifier i, in volts of
* split at SAE.

.param tfirst    = 2n
.param tclk      = 12n
.param thigh     = 8n
.param tedge     = 100p
.param tstep     = 1.2n
.param tback     = 9.5n
.param ccpl      = 4f

.param r1s0=0 r1s1=0 r1s2=0 r1s3=0
.param r2s0=0 r2s1=0 r2s2=0 r2s3=0
.param r3s0=0 r3s1=0 r3s2=0 r3s3=0
.param r4s0=0 r4s1=0 r4s2=0 r4s3=0
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
.param c8=0 c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0
.param centre0=0 centre1=0 centre2=0 centre3=0
.param group  = 0
.param shift  = 0.01
.param window = 0.04
.param steps  = 8

* trtol = 1 keeps a time step from spanning the SAE edge and the decision.
.option trtol=1

* ============================================================================
* Supplies
* ============================================================================
VDD     vdd     0       {vdd}
VBENCH  vbench  0       {vdd}

* ============================================================================
* Bench inputs through kit buffers
* ============================================================================
VCLK    clk_in  0       PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {thigh-tedge} {tclk})
XBCLK   clk_in  0 0 vbench vbench clk  sky130_fd_sc_hd__buf_2
VCEN    cen_in  0       0
XBCEN   cen_in  0 0 vbench vbench cen  sky130_fd_sc_hd__buf_2
XBA0    0       0 0 vbench vbench a0   sky130_fd_sc_hd__buf_2
XBA1    0       0 0 vbench vbench a1   sky130_fd_sc_hd__buf_2
XBA2    0       0 0 vbench vbench a2   sky130_fd_sc_hd__buf_2
XBA3    0       0 0 vbench vbench a3   sky130_fd_sc_hd__buf_2
XBA4    0       0 0 vbench vbench a4   sky130_fd_sc_hd__buf_2
XBA5    0       0 0 vbench vbench a5   sky130_fd_sc_hd__buf_2
XBTM    0       0 0 vbench vbench tm   sky130_fd_sc_hd__buf_2

* ============================================================================
* Timing control
* ============================================================================
* Reads only, so WEN is high and D low. TM stays low, and no cell has a
* wordline.
XTIMING clk cen vdd tm a0 a1 a2 a3 a4 a5 0 0 0 0
+       ra2 ra3 ra4 ra5 wlenb pre_b eqb sae rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3
+       wd0 wd1 wd2 wd3 vdd 0 timing_control

* WLENB load, the four enable gates of the high predecoder (13.5 fF of
* switched charge at tt) and their 6 fF wire
CWLENB  wlenb   0       20f

* SAE wire to the four amplifiers
CSAE    sae     0       8f

* ============================================================================
* Column groups
* ============================================================================
* Column 0 of each group is the one that A[1:0] = 0 selects, with its 16 cells.
* The other three columns keep their precharge and wire, since their cells sit
* behind a pass gate that is off.

.subckt trim_column BL BLB PRE_B VDD VSS
XC0  BL BLB VSS Q0  QB0  VDD VSS bitcell
XC1  BL BLB VSS Q1  QB1  VDD VSS bitcell
XC2  BL BLB VSS Q2  QB2  VDD VSS bitcell
XC3  BL BLB VSS Q3  QB3  VDD VSS bitcell
XC4  BL BLB VSS Q4  QB4  VDD VSS bitcell
XC5  BL BLB VSS Q5  QB5  VDD VSS bitcell
XC6  BL BLB VSS Q6  QB6  VDD VSS bitcell
XC7  BL BLB VSS Q7  QB7  VDD VSS bitcell
XC8  BL BLB VSS Q8  QB8  VDD VSS bitcell
XC9  BL BLB VSS Q9  QB9  VDD VSS bitcell
XC10 BL BLB VSS Q10 QB10 VDD VSS bitcell
XC11 BL BLB VSS Q11 QB11 VDD VSS bitcell
XC12 BL BLB VSS Q12 QB12 VDD VSS bitcell
XC13 BL BLB VSS Q13 QB13 VDD VSS bitcell
XC14 BL BLB VSS Q14 QB14 VDD VSS bitcell
XC15 BL BLB VSS Q15 QB15 VDD VSS bitcell
XPRE BL BLB PRE_B VDD precharge

* bitline wire estimates
CBL  BL  VSS 10f
CBLB BLB VSS 10f

* alternate data down the column, so no cell starts at its switching point
.ic v(Q0)=0 v(QB0)={vdd}
.ic v(Q1)={vdd} v(QB1)=0
.ic v(Q2)=0 v(QB2)={vdd}
.ic v(Q3)={vdd} v(QB3)=0
.ic v(Q4)=0 v(QB4)={vdd}
.ic v(Q5)={vdd} v(QB5)=0
.ic v(Q6)=0 v(QB6)={vdd}
.ic v(Q7)={vdd} v(QB7)=0
.ic v(Q8)=0 v(QB8)={vdd}
.ic v(Q9)={vdd} v(QB9)=0
.ic v(Q10)=0 v(QB10)={vdd}
.ic v(Q11)={vdd} v(QB11)=0
.ic v(Q12)=0 v(QB12)={vdd}
.ic v(Q13)={vdd} v(QB13)=0
.ic v(Q14)=0 v(QB14)={vdd}
.ic v(Q15)={vdd} v(QB15)=0
.ends

.subckt trim_spare_column BL BLB PRE_B VDD VSS
XPRE BL BLB PRE_B VDD precharge

* bitline wire estimates
CBL  BL  VSS 10f
CBLB BLB VSS 10f
.ends

* The split comes from a source stepping a small capacitor on one bitline
* after precharge releases, and returns while precharge is on again.
.subckt trim_split BL a1=0 a2=0 a3=0 a4=0
VSTEP DRIVE 0 PWL(0 0
+ {tfirst+0*tclk+tstep} 0 {tfirst+0*tclk+tstep+tedge} {-a1}
+ {tfirst+0*tclk+tback} {-a1} {tfirst+0*tclk+tback+1n} 0
+ {tfirst+1*tclk+tstep} 0 {tfirst+1*tclk+tstep+tedge} {-a2}
+ {tfirst+1*tclk+tback} {-a2} {tfirst+1*tclk+tback+1n} 0
+ {tfirst+2*tclk+tstep} 0 {tfirst+2*tclk+tstep+tedge} {-a3}
+ {tfirst+2*tclk+tback} {-a3} {tfirst+2*tclk+tback+1n} 0
+ {tfirst+3*tclk+tstep} 0 {tfirst+3*tclk+tstep+tedge} {-a4}
+ {tfirst+3*tclk+tback} {-a4} {tfirst+3*tclk+tback+1n} 0)
CCPL DRIVE BL {ccpl}
.ends

.subckt trim_group RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3 D SA SAB PRE_B VDD VSS
+ s1=0 s2=0 s3=0 s4=0
XCOL0 BL0 BLB0 PRE_B VDD VSS trim_column
XCOL1 BL1 BLB1 PRE_B VDD VSS trim_spare_column
XCOL2 BL2 BLB2 PRE_B VDD VSS trim_spare_column
XCOL3 BL3 BLB3 PRE_B VDD VSS trim_spare_column
XMUX  BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3
+     D SA SAB VDD VSS column_mux
XSPA  BL0  trim_split a1={max(-s1,0)} a2={max(-s2,0)} a3={max(-s3,0)} a4={max(-s4,0)}
XSPB  BLB0 trim_split a1={max(s1,0)} a2={max(s2,0)} a3={max(s3,0)} a4={max(s4,0)}

* multiplexed bitline to amplifier input
CSA   SA  VSS 3f
CSAB  SAB VSS 3f
.ends

XG0 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd0 sa0 sab0 pre_b vdd 0 trim_group
+   s1={r1s0} s2={r2s0} s3={r3s0} s4={r4s0}
XG1 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd1 sa1 sab1 pre_b vdd 0 trim_group
+   s1={r1s1} s2={r2s1} s3={r3s1} s4={r4s1}
XG2 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd2 sa2 sab2 pre_b vdd 0 trim_group
+   s1={r1s2} s2={r2s2} s3={r3s2} s4={r4s2}
XG3 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd3 sa3 sab3 pre_b vdd 0 trim_group
+   s1={r1s3} s2={r2s3} s3={r3s3} s4={r4s3}

* ============================================================================
* Sense bank and its load
* ============================================================================
XSENSE  sa0 sab0 sa1 sab1 sa2 sab2 sa3 sab3 sae eqb
+       trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+       trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+       q0 q1 q2 q3 vdd 0 referral_bank

XLQ0    q0 0 0 vbench vbench qload0 sky130_fd_sc_hd__inv_2
XLQ1    q1 0 0 vbench vbench qload1 sky130_fd_sc_hd__inv_2
XLQ2    q2 0 0 vbench vbench qload2 sky130_fd_sc_hd__inv_2
XLQ3    q3 0 0 vbench vbench qload3 sky130_fd_sc_hd__inv_2
CQ0     q0      0       5f
CQ1     q1      0       5f
CQ2     q2      0       5f
CQ3     q3      0       5f

* ============================================================================
* Bank copy with gate sources
* ============================================================================
* A copy of the sense bank, with one source per device under test. Keep it
* in step with the cell.

.subckt referral_trim_unit D ENB S VDD VSS os=0
XP1 G   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 G   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VOS GM  VDD {os}
XM1 D   GM  MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XM2 MID G   S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends

.subckt referral_select MAG0 MAG1 MAG2 SIDE ENB0 ENB1 ENB2 VDD VSS
XNAND0 MAG0 SIDE ENB0 VDD VSS referral_nand2
XNAND1 MAG1 SIDE ENB1 VDD VSS referral_nand2
XNAND2 MAG2 SIDE ENB2 VDD VSS referral_nand2
.ends

.subckt referral_nand2 A B Y VDD VSS
XP1 Y   A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y   B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y   A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt referral_nor2 A B Y VDD VSS
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XP2 Y   B MID VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN1 Y   A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y   B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt referral_inv A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt referral_outinv A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt referral_amp SA SAB SAE EQB MAG0 MAG1 MAG2 SIGN Q VDD VSS

VOS6 EQG EQB {(group==6) ? shift : 0}
XEQ1 SA  EQG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ2 SAB EQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ3 SA  EQB SAB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

VOS7 TLG SAE {(group==7) ? shift : 0}
XTAIL TAIL TLG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

VOS1 SAG SA {(group==1) ? shift : 0}
XIN1 XP SAG TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIN2 XN SAB TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

VOS2 LNG OUTP {(group==2) ? shift : 0}
XLN1 OUTN LNG XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2 OUTP OUTN XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

VOS3 LPG OUTP {(group==3) ? shift : 0}
XLP1 OUTN LPG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

VOS4 RS1G SAE {(group==4) ? shift : 0}
XRS1 OUTN RS1G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS2 OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VOS5 RS3G SAE {(group==5) ? shift : 0}
XRS3 XP   RS3G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS4 XN   SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XRS5 TAIL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XIS  SIGN SIGNB VDD VSS referral_inv
XSELP MAG0 MAG1 MAG2 SIGNB ENP0 ENP1 ENP2 VDD VSS referral_select
XSELN MAG0 MAG1 MAG2 SIGN  ENN0 ENN1 ENN2 VDD VSS referral_select

XTP0  XP ENP0 TAIL VDD VSS referral_trim_unit os={(group==8) ? shift : 0}
XTP1A XP ENP1 TAIL VDD VSS referral_trim_unit
XTP1B XP ENP1 TAIL VDD VSS referral_trim_unit
XTP2A XP ENP2 TAIL VDD VSS referral_trim_unit
XTP2B XP ENP2 TAIL VDD VSS referral_trim_unit
XTP2C XP ENP2 TAIL VDD VSS referral_trim_unit
XTP2D XP ENP2 TAIL VDD VSS referral_trim_unit

XTN0  XN ENN0 TAIL VDD VSS referral_trim_unit
XTN1A XN ENN1 TAIL VDD VSS referral_trim_unit
XTN1B XN ENN1 TAIL VDD VSS referral_trim_unit
XTN2A XN ENN2 TAIL VDD VSS referral_trim_unit
XTN2B XN ENN2 TAIL VDD VSS referral_trim_unit
XTN2C XN ENN2 TAIL VDD VSS referral_trim_unit
XTN2D XN ENN2 TAIL VDD VSS referral_trim_unit

VOS9 BNG OUTN {(group==9) ? shift : 0}
XBN BNG  SETQ VDD VSS referral_outinv
XBP OUTP RSTQ VDD VSS referral_outinv

XL1 RSTQ QB  QL VDD VSS referral_nor2
XL2 SETQ QL  QB VDD VSS referral_nor2

XQP Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt referral_bank SA0 SAB0 SA1 SAB1 SA2 SAB2 SA3 SAB3 SAE EQB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ Q0 Q1 Q2 Q3 VDD VSS
XA0 SA0 SAB0 SAE EQB TRIM0  TRIM1  TRIM2  TRIM3  Q0 VDD VSS referral_amp
XA1 SA1 SAB1 SAE EQB TRIM4  TRIM5  TRIM6  TRIM7  Q1 VDD VSS referral_amp
XA2 SA2 SAB2 SAE EQB TRIM8  TRIM9  TRIM10 TRIM11 Q2 VDD VSS referral_amp
XA3 SA3 SAB3 SAE EQB TRIM12 TRIM13 TRIM14 TRIM15 Q3 VDD VSS referral_amp
.ends


* ============================================================================
* Static trim pins
* ============================================================================
VT0   tpin0  0 {c0*vdd}
VT1   tpin1  0 {c1*vdd}
VT2   tpin2  0 {c2*vdd}
VT3   tpin3  0 {c3*vdd}
VT4   tpin4  0 {c4*vdd}
VT5   tpin5  0 {c5*vdd}
VT6   tpin6  0 {c6*vdd}
VT7   tpin7  0 {c7*vdd}
VT8   tpin8  0 {c8*vdd}
VT9   tpin9  0 {c9*vdd}
VT10  tpin10 0 {c10*vdd}
VT11  tpin11 0 {c11*vdd}
VT12  tpin12 0 {c12*vdd}
VT13  tpin13 0 {c13*vdd}
VT14  tpin14 0 {c14*vdd}
VT15  tpin15 0 {c15*vdd}
XBT0  tpin0  0 0 vbench vbench trim0  sky130_fd_sc_hd__buf_2
XBT1  tpin1  0 0 vbench vbench trim1  sky130_fd_sc_hd__buf_2
XBT2  tpin2  0 0 vbench vbench trim2  sky130_fd_sc_hd__buf_2
XBT3  tpin3  0 0 vbench vbench trim3  sky130_fd_sc_hd__buf_2
XBT4  tpin4  0 0 vbench vbench trim4  sky130_fd_sc_hd__buf_2
XBT5  tpin5  0 0 vbench vbench trim5  sky130_fd_sc_hd__buf_2
XBT6  tpin6  0 0 vbench vbench trim6  sky130_fd_sc_hd__buf_2
XBT7  tpin7  0 0 vbench vbench trim7  sky130_fd_sc_hd__buf_2
XBT8  tpin8  0 0 vbench vbench trim8  sky130_fd_sc_hd__buf_2
XBT9  tpin9  0 0 vbench vbench trim9  sky130_fd_sc_hd__buf_2
XBT10 tpin10 0 0 vbench vbench trim10 sky130_fd_sc_hd__buf_2
XBT11 tpin11 0 0 vbench vbench trim11 sky130_fd_sc_hd__buf_2
XBT12 tpin12 0 0 vbench vbench trim12 sky130_fd_sc_hd__buf_2
XBT13 tpin13 0 0 vbench vbench trim13 sky130_fd_sc_hd__buf_2
XBT14 tpin14 0 0 vbench vbench trim14 sky130_fd_sc_hd__buf_2
XBT15 tpin15 0 0 vbench vbench trim15 sky130_fd_sc_hd__buf_2

.save v(sae) v(sa0) v(sab0) v(sa1) v(sab1) v(sa2) v(sab2) v(sa3) v(sab3)
+     v(q0) v(q1) v(q2) v(q3)

* The decision turns on a few mV against 1.5 V nodes. At the default reltol
* of 1e-3 the time-step sequence picked the answer near the toggle point (at
* ss a read at -8 mV of split gave 1 inside the bisection and 0 alone), and
* the toggle point of the unshifted bank read -11.5 mV against -0.13 mV here.
.option reltol=1e-5

.csparam vlevel = {vdd}
.csparam limit  = {window}
.csparam count  = {steps}
.csparam mid0   = {centre0}
.csparam mid1   = {centre1}
.csparam mid2   = {centre2}
.csparam mid3   = {centre3}

.control
set noaskquit
setplot const

* ============================================================================
* Bisection on the split
* ============================================================================
* Each run holds four reads: a read forced to 0, the judged read A, a read
* forced to 1 and the judged read B, so A follows Q = 0 and B Q = 1. The first
* run's forced reads calibrate the coupling.
* The split is taken as SAE passes a tenth of VDD, before the tail conducts.
* At half of VDD the kickback of the deciding latch has already moved it by
* several mV, in the direction of the decision, so it is not monotonic in the
* source step.

let half     = vlevel / 2
let early    = vlevel / 10
let force    = 2
let ratio    = vector(4) * 0 + 0.08
let centre   = vector(4) * 0
let centre[0] = mid0
let centre[1] = mid1
let centre[2] = mid2
let centre[3] = mid3
let split1   = vector(4) * 0
let split2   = vector(4) * 0
let split3   = vector(4) * 0
let split4   = vector(4) * 0
let high1    = vector(4) * 0
let high2    = vector(4) * 0
let high3    = vector(4) * 0
let high4    = vector(4) * 0

let i = 0
while i lt 4
  let a = -force
  alterparam r1s$&i = $&a
  alterparam r3s$&i = $&force
  let i = i + 1
end

let low_a        = centre - limit
let high_a       = centre + limit
let low_b        = low_a
let high_b       = high_a
let split_low_a  = low_a
let split_high_a = high_a
let split_low_b  = low_b
let split_high_b = high_b
let zeros_a = vector(4) * 0
let ones_a  = vector(4) * 0
let zeros_b = vector(4) * 0
let ones_b  = vector(4) * 0

let iteration = 0
while iteration lt count
  let mid_a = (low_a + high_a) / 2
  let mid_b = (low_b + high_b) / 2
  let i = 0
  while i lt 4
    let a = mid_a[i] / ratio[i]
    let b = mid_b[i] / ratio[i]
    alterparam r2s$&i = $&a
    alterparam r4s$&i = $&b
    let i = i + 1
  end
  reset
  tran 0.5n 45n
  let split_now0 = v(sa0) - v(sab0)
  let split_now1 = v(sa1) - v(sab1)
  let split_now2 = v(sa2) - v(sab2)
  let split_now3 = v(sa3) - v(sab3)
  meas tran sp1a0 find split_now0 when v(sae)=$&early rise=1
  meas tran sp1a1 find split_now1 when v(sae)=$&early rise=1
  meas tran sp1a2 find split_now2 when v(sae)=$&early rise=1
  meas tran sp1a3 find split_now3 when v(sae)=$&early rise=1
  meas tran sp2a0 find split_now0 when v(sae)=$&early rise=2
  meas tran sp2a1 find split_now1 when v(sae)=$&early rise=2
  meas tran sp2a2 find split_now2 when v(sae)=$&early rise=2
  meas tran sp2a3 find split_now3 when v(sae)=$&early rise=2
  meas tran sp3a0 find split_now0 when v(sae)=$&early rise=3
  meas tran sp3a1 find split_now1 when v(sae)=$&early rise=3
  meas tran sp3a2 find split_now2 when v(sae)=$&early rise=3
  meas tran sp3a3 find split_now3 when v(sae)=$&early rise=3
  meas tran sp4a0 find split_now0 when v(sae)=$&early rise=4
  meas tran sp4a1 find split_now1 when v(sae)=$&early rise=4
  meas tran sp4a2 find split_now2 when v(sae)=$&early rise=4
  meas tran sp4a3 find split_now3 when v(sae)=$&early rise=4
  meas tran q1a0 find v(q0) at={2n+6.5n}
  meas tran q1a1 find v(q1) at={2n+6.5n}
  meas tran q1a2 find v(q2) at={2n+6.5n}
  meas tran q1a3 find v(q3) at={2n+6.5n}
  meas tran q2a0 find v(q0) at={14n+6.5n}
  meas tran q2a1 find v(q1) at={14n+6.5n}
  meas tran q2a2 find v(q2) at={14n+6.5n}
  meas tran q2a3 find v(q3) at={14n+6.5n}
  meas tran q3a0 find v(q0) at={26n+6.5n}
  meas tran q3a1 find v(q1) at={26n+6.5n}
  meas tran q3a2 find v(q2) at={26n+6.5n}
  meas tran q3a3 find v(q3) at={26n+6.5n}
  meas tran q4a0 find v(q0) at={38n+6.5n}
  meas tran q4a1 find v(q1) at={38n+6.5n}
  meas tran q4a2 find v(q2) at={38n+6.5n}
  meas tran q4a3 find v(q3) at={38n+6.5n}

  set last = $curplot
  setplot const
  let split1[0] = {$last}.sp1a0
  let split1[1] = {$last}.sp1a1
  let split1[2] = {$last}.sp1a2
  let split1[3] = {$last}.sp1a3
  let split2[0] = {$last}.sp2a0
  let split2[1] = {$last}.sp2a1
  let split2[2] = {$last}.sp2a2
  let split2[3] = {$last}.sp2a3
  let split3[0] = {$last}.sp3a0
  let split3[1] = {$last}.sp3a1
  let split3[2] = {$last}.sp3a2
  let split3[3] = {$last}.sp3a3
  let split4[0] = {$last}.sp4a0
  let split4[1] = {$last}.sp4a1
  let split4[2] = {$last}.sp4a2
  let split4[3] = {$last}.sp4a3
  let high1[0] = {$last}.q1a0 gt half
  let high1[1] = {$last}.q1a1 gt half
  let high1[2] = {$last}.q1a2 gt half
  let high1[3] = {$last}.q1a3 gt half
  let high2[0] = {$last}.q2a0 gt half
  let high2[1] = {$last}.q2a1 gt half
  let high2[2] = {$last}.q2a2 gt half
  let high2[3] = {$last}.q2a3 gt half
  let high3[0] = {$last}.q3a0 gt half
  let high3[1] = {$last}.q3a1 gt half
  let high3[2] = {$last}.q3a2 gt half
  let high3[3] = {$last}.q3a3 gt half
  let high4[0] = {$last}.q4a0 gt half
  let high4[1] = {$last}.q4a1 gt half
  let high4[2] = {$last}.q4a2 gt half
  let high4[3] = {$last}.q4a3 gt half
  destroy $last

  if (vecmax(high1) gt 0) | (vecmin(high3) lt 1)
    echo "Error: a forced read did not set the previous Q"
  end
  if iteration eq 0
    let ratio = (split3 - split1) / (2 * force)
  end

  let high_a       = high2 * mid_a + (1 - high2) * high_a
  let low_a        = high2 * low_a + (1 - high2) * mid_a
  let split_high_a = high2 * split2 + (1 - high2) * split_high_a
  let split_low_a  = high2 * split_low_a + (1 - high2) * split2
  let ones_a       = ones_a + high2
  let zeros_a      = zeros_a + 1 - high2
  let high_b       = high4 * mid_b + (1 - high4) * high_b
  let low_b        = high4 * low_b + (1 - high4) * mid_b
  let split_high_b = high4 * split4 + (1 - high4) * split_high_b
  let split_low_b  = high4 * split_low_b + (1 - high4) * split4
  let ones_b       = ones_b + high4
  let zeros_b      = zeros_b + 1 - high4
  let iteration = iteration + 1
end

* A bisection that never read both values has no toggle inside its window.
if (vecmin(ones_a) eq 0) | (vecmin(zeros_a) eq 0) | (vecmin(ones_b) eq 0) | (vecmin(zeros_b) eq 0)
  echo "Error: a bisection did not bracket a toggle within its window"
end

* ============================================================================
* Figures
* ============================================================================
* toggle_mv is the mean of reads A and B, and hysteresis_mv is B minus A.

let i = 0
while i lt 4
  let toggle_a   = 500 * (split_low_a[i] + split_high_a[i])
  let toggle_b   = 500 * (split_low_b[i] + split_high_b[i])
  let toggle     = (toggle_a + toggle_b) / 2
  let hysteresis = toggle_b - toggle_a
  echo "toggle_mv_$&i = $&toggle"
  echo "toggle_a_mv_$&i = $&toggle_a"
  echo "toggle_b_mv_$&i = $&toggle_b"
  echo "hysteresis_mv_$&i = $&hysteresis"
  let i = i + 1
end
let width = 1000 * max(vecmax(split_high_a - split_low_a), vecmax(split_high_b - split_low_b))
echo "bracket_mv = $&width"
let ratio_mv = 1000 * ratio
echo "coupling_mv_per_v = $&ratio_mv"
rusage
quit
.endc

.end
