gamsram model path, decode and wordline delay, wordline to SAE
* ----------------------------------------------------------------------------
* path.sp    decode, wordline and SAE timing on one row
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro_io.spice

* ============================================================================
* One row of the macro
* ============================================================================
* timing_control and row_decoder carry their own next stages: row 4 with
* its 16 cells, the 16 precharges, the four multiplexers and the sense bank.
* The other rows hold no cells. Their wordlines stay low in the timed read,
* so the cells would only add leakage.
vpath vdd 0 {vdd}

xtiming clk cen wen 0 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra2 ra3 ra4 ra5 wlenb pre_b eqb sae
+ rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd0 wd1 wd2 wd3 vdd 0 timing_control
xdecoder ra2 ra3 ra4 ra5 wlenb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd 0 row_decoder
cwlenb wlenb 0 6f

.subckt model_wire WL
cw WL 0 7f
.ends
xw0  wl0  model_wire
xw1  wl1  model_wire
xw2  wl2  model_wire
xw3  wl3  model_wire
xw4  wl4  model_wire
xw5  wl5  model_wire
xw6  wl6  model_wire
xw7  wl7  model_wire
xw8  wl8  model_wire
xw9  wl9  model_wire
xw10 wl10 model_wire
xw11 wl11 model_wire
xw12 wl12 model_wire
xw13 wl13 model_wire
xw14 wl14 model_wire
xw15 wl15 model_wire

.subckt model_row_column BL BLB WL PRE_B VDD
xcell BL BLB WL q qb VDD 0 bitcell
xpre  BL BLB PRE_B VDD precharge
cbl   BL  0 10f
cblb  BLB 0 10f
.ends
xc0  bl0  blb0  wl4 pre_b vdd model_row_column
xc1  bl1  blb1  wl4 pre_b vdd model_row_column
xc2  bl2  blb2  wl4 pre_b vdd model_row_column
xc3  bl3  blb3  wl4 pre_b vdd model_row_column
xc4  bl4  blb4  wl4 pre_b vdd model_row_column
xc5  bl5  blb5  wl4 pre_b vdd model_row_column
xc6  bl6  blb6  wl4 pre_b vdd model_row_column
xc7  bl7  blb7  wl4 pre_b vdd model_row_column
xc8  bl8  blb8  wl4 pre_b vdd model_row_column
xc9  bl9  blb9  wl4 pre_b vdd model_row_column
xc10 bl10 blb10 wl4 pre_b vdd model_row_column
xc11 bl11 blb11 wl4 pre_b vdd model_row_column
xc12 bl12 blb12 wl4 pre_b vdd model_row_column
xc13 bl13 blb13 wl4 pre_b vdd model_row_column
xc14 bl14 blb14 wl4 pre_b vdd model_row_column
xc15 bl15 blb15 wl4 pre_b vdd model_row_column

xmux0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd0 sa0 sab0 vdd
+ 0 column_mux
xmux1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd1 sa1 sab1 vdd
+ 0 column_mux
xmux2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd2 sa2 sab2 vdd
+ 0 column_mux
xmux3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd3 sa3
+ sab3 vdd 0 column_mux
csa0  sa0  0 3f
csab0 sab0 0 3f
csa1  sa1  0 3f
csab1 sab1 0 3f
csa2  sa2  0 3f
csab2 sab2 0 3f
csa3  sa3  0 3f
csab3 sab3 0 3f

xsense sa0 sab0 sa1 sab1 sa2 sab2 sa3 sab3 sae eqb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 vdd 0 sense_bank

.ic v(xc0.q)=0  v(xc0.qb)={vdd}  v(xc1.q)=0  v(xc1.qb)={vdd}
.ic v(xc2.q)=0  v(xc2.qb)={vdd}  v(xc3.q)=0  v(xc3.qb)={vdd}
.ic v(xc4.q)=0  v(xc4.qb)={vdd}  v(xc5.q)=0  v(xc5.qb)={vdd}
.ic v(xc6.q)=0  v(xc6.qb)={vdd}  v(xc7.q)=0  v(xc7.qb)={vdd}
.ic v(xc8.q)=0  v(xc8.qb)={vdd}  v(xc9.q)=0  v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

* ============================================================================
* Stimulus
* ============================================================================
* The macro's 12 ns clock. An untimed read of address 21 (row 5) and then
* the timed read of address 16 (row 4), with the address moved in the low
* phase as in the whole-macro benches.
vclk  clk_in 0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 24n {vdd})
vcen  cen_in 0 0
vwen  wen_in 0 {vdd}
va0   a0_in  0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
va1   a1_in  0 0
va2   a2_in  0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
va3   a3_in  0 0
va4   a4_in  0 {vdd}
va5   a5_in  0 0
vd0   d0_in  0 0
vd1   d1_in  0 0
vd2   d2_in  0 0
vd3   d3_in  0 0

.save v(clk) v(wl4) v(sae) v(vdd)
.options klu
.tran 0.5n 20n

.control
set noaskquit
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* ============================================================================
* Delays of the timed read
* ============================================================================
meas tran decode    trig v(clk) val=$&half rise=1 td=15n targ v(wl4) val=$&half rise=1 td=15n
meas tran wl_to_sae trig v(wl4) val=$&half rise=1 td=15n targ v(sae) val=$&half rise=1 td=15n
let decode_ns = 1e9 * decode
let wl_to_sae_ns = 1e9 * wl_to_sae
echo "decode_ns = $&decode_ns"
echo "wl_to_sae_ns = $&wl_to_sae_ns"
quit
.endc
.end
