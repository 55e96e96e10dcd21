gamsram model column, cell read current and bitline capacitance
* ----------------------------------------------------------------------------
* column.sp    cell read current and bitline capacitance of one column
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Column group
* ============================================================================
* Column 0 of group 0 with its 16 cells and 10 fF of wire on each side, the
* three other columns of the group behind their own pass gates, the
* precharge, the column multiplexer and amplifier 0 of the sense bank. The
* read-state controls come through kit buffers at their levels just before
* SAE: precharge and equalizers off, column 0 selected, no write.
vcolumn  vdd  0 {vdd}
vbench   vbench 0 {vdd}

xbhigh   vbench 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xblow    0      0 0 vbench vbench low  sky130_fd_sc_hd__buf_2
xbwl     wl_in  0 0 vbench vbench wl4  sky130_fd_sc_hd__buf_2
vwl      wl_in  0 0

.subckt model_column BL BLB WL WLOFF VDD VSS
x0  BL BLB WLOFF q0  qb0  VDD VSS bitcell
x1  BL BLB WLOFF q1  qb1  VDD VSS bitcell
x2  BL BLB WLOFF q2  qb2  VDD VSS bitcell
x3  BL BLB WLOFF q3  qb3  VDD VSS bitcell
x4  BL BLB WL    q4  qb4  VDD VSS bitcell
x5  BL BLB WLOFF q5  qb5  VDD VSS bitcell
x6  BL BLB WLOFF q6  qb6  VDD VSS bitcell
x7  BL BLB WLOFF q7  qb7  VDD VSS bitcell
x8  BL BLB WLOFF q8  qb8  VDD VSS bitcell
x9  BL BLB WLOFF q9  qb9  VDD VSS bitcell
x10 BL BLB WLOFF q10 qb10 VDD VSS bitcell
x11 BL BLB WLOFF q11 qb11 VDD VSS bitcell
x12 BL BLB WLOFF q12 qb12 VDD VSS bitcell
x13 BL BLB WLOFF q13 qb13 VDD VSS bitcell
x14 BL BLB WLOFF q14 qb14 VDD VSS bitcell
x15 BL BLB WLOFF q15 qb15 VDD VSS bitcell
cbl  BL  VSS 10f
cblb BLB VSS 10f
.ends

* The bitline of column 0 is held by the probe, which gives the cell current
* at the operating point and the capacitance from its AC current.
vprobe   bl0 0 dc {vdd} ac 1

xcol0  bl0 blb0 wl4 low vdd 0 model_column
xcol1  bl1 blb1 low low vdd 0 model_column
xcol2  bl2 blb2 low low vdd 0 model_column
xcol3  bl3 blb3 low low vdd 0 model_column

xpre0  bl0 blb0 high vdd precharge
xpre1  bl1 blb1 high vdd precharge
xpre2  bl2 blb2 high vdd precharge
xpre3  bl3 blb3 high vdd precharge

xmux   bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 low high high high
+      low low low low low sa0 sab0 vdd 0 column_mux
csa0   sa0  0 3f
csab0  sab0 0 3f

* The other three amplifiers sit at their equalized level.
xbank  sa0 sab0 vdd vdd vdd vdd vdd vdd low high
+      low low low low low low low low low low low low low low low low
+      q0 q1 q2 q3 vdd 0 sense_bank
xlq0   q0 0 0 vbench vbench ql0 sky130_fd_sc_hd__inv_2
cq0    q0 0 5f

* cell 4 of column 0 holds 0, so it pulls BL0
.nodeset v(xcol0.q4)=0 v(xcol0.qb4)={vdd}

.control
set noaskquit

* ============================================================================
* Cell read current
* ============================================================================
* The wordline off and then on. The difference is the read current of the
* one cell, without the leakage of the other fifteen.
op
let off_ua = -1e6 * i(vprobe)
set off_ua = "$&off_ua"
set supply = "$&v(vdd)"
alter vwl dc = $supply
op
let on_ua = -1e6 * i(vprobe)
let cell = on_ua - $off_ua
let held = v(xcol0.q4)
if held gt 0.2
  echo "Error: the read cell flipped, its node Q is at $&held V"
  quit 1
end
echo "cell_ua = $&cell"

* ============================================================================
* Bitline capacitance
* ============================================================================
* With every wordline off, as the bitline stands before the cell pulls it.
alter vwl dc = 0
ac lin 1 10meg 10meg
let farad = -imag(i(vprobe)) / (2 * pi * 10e6)
let femto = 1e15 * farad
echo "bitline_ff = $&femto"
quit
.endc
.end
