* ----------------------------------------------------------------------------
* sense_bank.spice    four trimmed StrongARM sense amplifiers
* ----------------------------------------------------------------------------

* ============================================================================
* Trim devices, one per weight
* ============================================================================
* Each trim device is always on and only its source switch follows the code.
* Its channel charge and capacitance then load the drain at every code, so a
* code change moves only the current, and no charge term cancels it. The old
* device, switched at its gate, lost its step at ff for that reason.
* The weights 2 and 4 come from a shorter channel, not from more devices,
* because every always-on channel is charged on each read: three devices a
* side hold under a third of the gate area of seven equal units.
* Each switch has its own gate driver, because a shared select gate dips as
* the tail falls.

.subckt sense_bank_trim1 D ENB S VDD VSS
* switch driver: minimum inverter, it carries one minimum gate
XP1 G   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 G   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weight 1, gate tied high: W/L about 1/150 of the input device, which sets
* the step at ss, 1.5 V, 0 C to 4.3 mV on the read path
XM1 D   VDD MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* source switch, minimum: ten times the device's W/L, so the device sets the
* current, and the least channel charge to switch
XM2 MID G   S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends

.subckt sense_bank_trim2 D ENB S VDD VSS
* switch driver: minimum inverter, it carries one minimum gate
XP1 G   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 G   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weight 2, L set on the read path: 1.84 times the weight-1 step at ss,
* 2.26 at ff
XM1 D   VDD MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.03 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* source switch, minimum, seven times the device's W/L
XM2 MID G   S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends

.subckt sense_bank_trim4 D ENB S VDD VSS
* switch driver: minimum inverter, it carries one doubled gate
XP1 G   ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 G   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weight 4, L set on the read path: 3.68 times the weight-1 step at ss,
* 4.57 at ff
XM1 D   VDD MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* source switch doubled to keep seven times the device's W/L
XM2 MID G   S   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
.ends

* ============================================================================
* Trim select, one side
* ============================================================================
* ENB[k] = not (MAG[k] and SIDE), inverted again at each trim device

.subckt sense_bank_select MAG0 MAG1 MAG2 SIDE ENB0 ENB1 ENB2 VDD VSS
XNAND0 MAG0 SIDE ENB0 VDD VSS sense_bank_nand2
XNAND1 MAG1 SIDE ENB1 VDD VSS sense_bank_nand2
XNAND2 MAG2 SIDE ENB2 VDD VSS sense_bank_nand2
.ends

.subckt sense_bank_nand2 A B Y VDD VSS
* static select, minimum with doubled series NMOS; it drives one switch
* driver
XP1 Y   A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y   B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y   A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt sense_bank_nor2_qb A B Y VDD VSS
* XL2, drives QB. Its series pull-up raises QB on the Q fall, the slowest
* edge at ss, so it keeps the standard threshold at twice minimum. At
* 1.26 um the extracted Q fall at ss was 55 ps later.
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 Y   B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum, QB falls on the Q rise, which has margin
XN1 Y   A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y   B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sense_bank_nor2_ql A B Y VDD VSS
* XL1, drives QL. QL rises off the timed path, so the pull-up is minimum
* and high-Vt, and it leaks little while a high QB holds it off in standby.
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y   B MID VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice minimum, RSTQ pulls QL down at the start of the Q fall
XN1 Y   A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y   B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt sense_bank_inv A Y VDD VSS
* minimum, the sign inverter of the trim select
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sense_bank_outinv A Y VDD VSS
* Output buffer. Its pull-up starts both Q edges, and it is off in standby
* with the amplifier reset, so it is high-Vt at twice minimum. Both
* amplifier nodes carry the same cell, so they see an equal load.
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum, it only resets the latch input while SAE is low
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* ============================================================================
* One amplifier
* ============================================================================
* SA above SAB pulls XP down first, so OUTN falls, SETQ rises and Q goes high.
* SIGN = 0 switches the trim devices in on the SA side, which moves the toggle
* point towards negative splits; SIGN = 1 does the same on the SAB side.

.subckt sense_bank_amp SA SAB SAE EQB MAG0 MAG1 MAG2 SIGN Q VDD VSS

* input equalizer, 1 um so that SA and SAB settle to VDD within the 4 ns low
* phase through the 3 fF wire and the input gates
XEQ1 SA  EQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ2 SAB EQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ3 SA  EQB SAB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, minimum L for a fast turn-on; its mismatch is common to both sides
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 2.1 mV sigma each. W/L = 40 keeps the weight-1 trim device off minimum L.
XIN1 XP SA  TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XIN2 XN SAB TAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS latch pair, 4 mV sigma each, divided by the input gain
XLN1 OUTN OUTP XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2 OUTP OUTN XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS latch pair, 3/0.3 to keep its referred mismatch near 2 mV while it
* restores the output high
XLP1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Resets, minimum. Each restores a node of 20 to 30 fF within the 4 ns low
* phase, where 0.42 um gives a time constant of 0.25 to 0.35 ns at ss, 1.5 V,
* and every read charges their gates on SAE.
XRS1 OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS2 OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS3 XP   SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS4 XN   SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail reset, minimum size. Without it an enabled trim device pulls the floating
* tail up to VDD, so the tail level would depend on the code.
XRS5 TAIL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim select gates
XIS  SIGN SIGNB VDD VSS sense_bank_inv
XSELP MAG0 MAG1 MAG2 SIGNB ENP0 ENP1 ENP2 VDD VSS sense_bank_select
XSELN MAG0 MAG1 MAG2 SIGN  ENN0 ENN1 ENN2 VDD VSS sense_bank_select

* trim devices beside XIN1, weights 1, 2, 4
XTP0  XP ENP0 TAIL VDD VSS sense_bank_trim1
XTP1  XP ENP1 TAIL VDD VSS sense_bank_trim2
XTP2  XP ENP2 TAIL VDD VSS sense_bank_trim4

* trim devices beside XIN2, weights 1, 2, 4
XTN0  XN ENN0 TAIL VDD VSS sense_bank_trim1
XTN1  XN ENN1 TAIL VDD VSS sense_bank_trim2
XTN2  XN ENN2 TAIL VDD VSS sense_bank_trim4

* matched output inverters keep the latch off the amplifier nodes
XBN OUTN SETQ VDD VSS sense_bank_outinv
XBP OUTP RSTQ VDD VSS sense_bank_outinv

* NOR SR latch, inputs idle low while the amplifier is reset
XL1 RSTQ QB  QL VDD VSS sense_bank_nor2_ql
XL2 SETQ QL  QB VDD VSS sense_bank_nor2_qb

* Q driver, 5 fF of wire and an inv_2 input. The pull-up is high-Vt,
* because Q rises with margin and a low Q leaves it off in standby.
XQP Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ============================================================================
* Bank
* ============================================================================

.subckt sense_bank SA0 SAB0 SA1 SAB1 SA2 SAB2 SA3 SAB3 SAE EQB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ Q0 Q1 Q2 Q3 VDD VSS
XA0 SA0 SAB0 SAE EQB TRIM0  TRIM1  TRIM2  TRIM3  Q0 VDD VSS sense_bank_amp
XA1 SA1 SAB1 SAE EQB TRIM4  TRIM5  TRIM6  TRIM7  Q1 VDD VSS sense_bank_amp
XA2 SA2 SAB2 SAE EQB TRIM8  TRIM9  TRIM10 TRIM11 Q2 VDD VSS sense_bank_amp
XA3 SA3 SAB3 SAE EQB TRIM12 TRIM13 TRIM14 TRIM15 Q3 VDD VSS sense_bank_amp
.ends
