* ----------------------------------------------------------------------------
* row_decoder.spice    4-to-16 static row decoder, wordline drivers
* ----------------------------------------------------------------------------

* ============================================================================
* 2-to-4 predecoder
* ============================================================================
* Y[k] is high for {A1,A0} = k. Each output drives four row NAND2 inputs and
* a 6 fF line. The high predecoder also takes WLENB, so its lines rise only
* in an access and carry the wordline enable to the rows.

.subckt row_decoder_predecode A0 A1 Y0 Y1 Y2 Y3 VDD VSS

* complements, minimum inverters into two NAND2 inputs each
XNI0    A0B  A0   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0    A0B  A0   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1    A1B  A1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1    A1B  A1   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* one NAND2 and buffer per output
XG0     A0B  A1B  Y0   VDD VSS row_decoder_and2
XG1     A0   A1B  Y1   VDD VSS row_decoder_and2
XG2     A0B  A1   Y2   VDD VSS row_decoder_and2
XG3     A0   A1   Y3   VDD VSS row_decoder_and2

* predecode lines, wire estimates
CW0     Y0   VSS  6f
CW1     Y1   VSS  6f
CW2     Y2   VSS  6f
CW3     Y3   VSS  6f

.ends row_decoder_predecode

.subckt row_decoder_predecode_gated A0 A1 WLENB Y0 Y1 Y2 Y3 VDD VSS

* complements, minimum inverters into two NAND2 inputs each
XNI0    A0B  A0   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0    A0B  A0   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1    A1B  A1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1    A1B  A1   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* one NAND2 and enable gate per output
XG0     A0B  A1B  WLENB Y0 VDD VSS row_decoder_gated_and2
XG1     A0   A1B  WLENB Y1 VDD VSS row_decoder_gated_and2
XG2     A0B  A1   WLENB Y2 VDD VSS row_decoder_gated_and2
XG3     A0   A1   WLENB Y3 VDD VSS row_decoder_gated_and2

* predecode lines, wire estimates
CW0     Y0   VSS  6f
CW1     Y1   VSS  6f
CW2     Y2   VSS  6f
CW3     Y3   VSS  6f

.ends row_decoder_predecode_gated

.subckt row_decoder_and2 A B Y VDD VSS
* NAND2 with doubled series NMOS, then an output inverter of 1.5 times the
* NAND width for the four NAND2 inputs and 6 fF of predecode line
XNA     YB   A    NS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB     NS   B    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA     YB   A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB     YB   B    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO     Y    YB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPO     Y    YB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
.ends row_decoder_and2

* The enable gate is a NOR2 of YB and WLENB and replaces the output inverter.
* WLENB falls last, so its PMOS sits at the output end of the series pair.
.subckt row_decoder_gated_and2 A B WLENB Y VDD VSS
XNA     YB   A    NS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB     NS   B    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA     YB   A    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB     YB   B    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* YB only holds an unselected line low, so 0.65 as in the plain buffer
XNY     Y    YB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* WLENB ends the access, so 1.0 drops the line in time for the precharge
* hold-off
XNE     Y    WLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* series pair for the rise of the line on the read path. WLENB's own PMOS
* is 3.0 to hold down its load, and the YB device is widened to 4.0 instead,
* since YB settles before the clock edge.
XPY     PS   YB   VDD  VDD sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XPE     Y    WLENB PS  VDD sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
.ends row_decoder_gated_and2

* ============================================================================
* Row gate and wordline driver
* ============================================================================
* PHG carries the wordline enable and arrives last, so it sits at the top of
* the NAND2 stack. The driver carries 32 access gates and 7 fF of wire, about
* 60 fF. Its PMOS is the one wide device that is off in standby, so it gets
* L = 0.18 to cut leakage.

.subckt row_decoder_row PL PHG WL VDD VSS
* NAND2: two NMOS in series at 1.5 um pull WLB down about as fast as one
* 0.75 um device; the parallel PMOS raise WLB only to end the access, so 0.84
XN1     WLB  PHG  N1   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XN2     N1   PL   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XP1     WLB  PHG  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2     WLB  PL   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* driver: PMOS 4.0 raises the 60 fF wordline on the read path; NMOS 1.5 pulls
* it down at the end of the access, which the precharge hold-off waits for
XND     WL   WLB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XPD     WL   WLB  VDD  VDD sky130_fd_pr__pfet_01v8 w=4.0  l=0.18 ad=1.16   as=1.16   pd=8.58 ps=8.58
.ends row_decoder_row

* ============================================================================
* Decoder
* ============================================================================

.subckt row_decoder RA2 RA3 RA4 RA5 WLENB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

XPRE_LO RA2  RA3  PL0  PL1  PL2  PL3  VDD VSS row_decoder_predecode
XPRE_HI RA4  RA5  WLENB PHG0 PHG1 PHG2 PHG3 VDD VSS row_decoder_predecode_gated

XROW0   PL0  PHG0 WL0  VDD VSS row_decoder_row
XROW1   PL1  PHG0 WL1  VDD VSS row_decoder_row
XROW2   PL2  PHG0 WL2  VDD VSS row_decoder_row
XROW3   PL3  PHG0 WL3  VDD VSS row_decoder_row
XROW4   PL0  PHG1 WL4  VDD VSS row_decoder_row
XROW5   PL1  PHG1 WL5  VDD VSS row_decoder_row
XROW6   PL2  PHG1 WL6  VDD VSS row_decoder_row
XROW7   PL3  PHG1 WL7  VDD VSS row_decoder_row
XROW8   PL0  PHG2 WL8  VDD VSS row_decoder_row
XROW9   PL1  PHG2 WL9  VDD VSS row_decoder_row
XROW10  PL2  PHG2 WL10 VDD VSS row_decoder_row
XROW11  PL3  PHG2 WL11 VDD VSS row_decoder_row
XROW12  PL0  PHG3 WL12 VDD VSS row_decoder_row
XROW13  PL1  PHG3 WL13 VDD VSS row_decoder_row
XROW14  PL2  PHG3 WL14 VDD VSS row_decoder_row
XROW15  PL3  PHG3 WL15 VDD VSS row_decoder_row

.ends row_decoder
