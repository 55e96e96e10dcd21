bitcell read stability, write and read split
* ----------------------------------------------------------------------------
* bitcell.sp    bitcell butterfly, timed writes and read split
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Supply
* ============================================================================
VDD     vdd     0       {vdd}

* ============================================================================
* Cell under test and its column
* ============================================================================
xdut    bl      blb     wl      q       qb      vdd     0       bitcell

* 15 more cells on the bitlines, wordlines low. They hold Q = 0, which leaks
* from BL and so works against the split of a read of 1.
xload1  bl      blb     0       lq1     lqb1    vdd     0       bitcell
xload2  bl      blb     0       lq2     lqb2    vdd     0       bitcell
xload3  bl      blb     0       lq3     lqb3    vdd     0       bitcell
xload4  bl      blb     0       lq4     lqb4    vdd     0       bitcell
xload5  bl      blb     0       lq5     lqb5    vdd     0       bitcell
xload6  bl      blb     0       lq6     lqb6    vdd     0       bitcell
xload7  bl      blb     0       lq7     lqb7    vdd     0       bitcell
xload8  bl      blb     0       lq8     lqb8    vdd     0       bitcell
xload9  bl      blb     0       lq9     lqb9    vdd     0       bitcell
xload10 bl      blb     0       lq10    lqb10   vdd     0       bitcell
xload11 bl      blb     0       lq11    lqb11   vdd     0       bitcell
xload12 bl      blb     0       lq12    lqb12   vdd     0       bitcell
xload13 bl      blb     0       lq13    lqb13   vdd     0       bitcell
xload14 bl      blb     0       lq14    lqb14   vdd     0       bitcell
xload15 bl      blb     0       lq15    lqb15   vdd     0       bitcell

* bitline wire estimates
CWBL    bl      0       10f
CWBLB   blb     0       10f

xpre    bl      blb     pre_b   vdd     precharge

* The cell sits in column 0. The other three columns are held at VDD.
xmux    bl blb vdd vdd vdd vdd vdd vdd
+       rsb vdd vdd vdd  ws 0 0 0  d  sa sab  vdd 0  column_mux

* ============================================================================
* Amplifier input stand-in
* ============================================================================
* input pair gate and its equalizer, plus the wire estimate
XSAIN   0       sa      0       0       sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSABIN  0       sab     0       0       sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The equalizer runs on PRE_B, as EQB does in the macro. Left off, SAB keeps
* the level of the last read of 1 and pulls BLB down as the next read starts.
XSAEQ   sa      pre_b   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XSABEQ  sab     pre_b   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XSAEQX  sa      pre_b   sab     vdd     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
CWSA    sa      0       3f
CWSAB   sab     0       3f

* ============================================================================
* Wordline
* ============================================================================
* Kit inverter as the driver stand-in. The wide device stands for the 30
* access gates of the other 15 cells of the row.
xwldrv  wlb     0       0       vdd     vdd     wl      sky130_fd_sc_hd__inv_4
XWLLOAD 0       wl      0       0       sky130_fd_pr__nfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
CWWL    wl      0       7f

* ============================================================================
* Controls through kit buffers
* ============================================================================
xbwl    wlb_s   0       0       vdd     vdd     wlb     sky130_fd_sc_hd__buf_2
xbpre   pre_s   0       0       vdd     vdd     pre_b   sky130_fd_sc_hd__buf_2
xbws    ws_s    0       0       vdd     vdd     ws      sky130_fd_sc_hd__buf_2
xbrsb   rsb_s   0       0       vdd     vdd     rsb     sky130_fd_sc_hd__buf_2
xbd     d_s     0       0       vdd     vdd     d       sky130_fd_sc_hd__buf_2

* ============================================================================
* Sequence
* ============================================================================
* ns     step
*  1.0   untimed write of 0, wordline 4 ns
*  8.0   timed write of 1 (pulse A), wordline 3 ns
* 14.0   read of 1, wordline 2 ns
* 18.0   untimed write of 1, wordline 4 ns
* 25.0   timed write of 0 (pulse B), wordline 3 ns
* 31.0   read of 0, wordline 2 ns
* Precharge is on whenever the column is idle. The wordline source is
* inverted, and VWLDC pulls it to 0 V during the DC sweeps so that the
* wordline is high there.
VWLB    wlb_a   0       pwl(0 {vdd}
+                           1.5n {vdd}   1.6n 0   5.5n 0   5.6n {vdd}
+                           8.0n {vdd}   8.1n 0  11.0n 0  11.1n {vdd}
+                          14.0n {vdd}  14.1n 0  16.0n 0  16.1n {vdd}
+                          18.5n {vdd}  18.6n 0  22.5n 0  22.6n {vdd}
+                          25.0n {vdd}  25.1n 0  28.0n 0  28.1n {vdd}
+                          31.0n {vdd}  31.1n 0  33.0n 0  33.1n {vdd})
VWLDC   wlb_s   wlb_a   dc 0
VPRE    pre_s   0       pwl(0 0
+                           1.0n 0       1.1n {vdd}   6.0n {vdd}   6.1n 0
+                           7.5n 0       7.6n {vdd}  11.5n {vdd}  11.6n 0
+                          13.5n 0      13.6n {vdd}  16.5n {vdd}  16.6n 0
+                          18.0n 0      18.1n {vdd}  23.0n {vdd}  23.1n 0
+                          24.5n 0      24.6n {vdd}  28.5n {vdd}  28.6n 0
+                          30.5n 0      30.6n {vdd}  33.5n {vdd}  33.6n 0)
VWS     ws_s    0       pwl(0 0
+                           1.0n 0       1.1n {vdd}   6.0n {vdd}   6.1n 0
+                           7.5n 0       7.6n {vdd}  11.5n {vdd}  11.6n 0
+                          18.0n 0      18.1n {vdd}  23.0n {vdd}  23.1n 0
+                          24.5n 0      24.6n {vdd}  28.5n {vdd}  28.6n 0)
VRSB    rsb_s   0       pwl(0 {vdd}
+                          13.5n {vdd}  13.6n 0      16.5n 0      16.6n {vdd}
+                          30.5n {vdd}  30.6n 0      33.5n 0      33.6n {vdd})
VD      d_s     0       pwl(0 0
+                           7.0n 0       7.1n {vdd}  24.0n {vdd}  24.1n 0)

* ============================================================================
* Storage node forcing for the butterfly
* ============================================================================
* Both paths are open (1 Tohm) in the transient. The control block closes one
* at a time, and closes the bitline clamps, for the DC sweeps.
RFQ     q       fq      1e12
VFQ     fq      0       dc 0
RFQB    qb      fqb     1e12
VFQB    fqb     0       dc 0
RCLBL   bl      vdd     1e12
RCLBLB  blb     vdd     1e12

* ============================================================================
* Initial state
* ============================================================================
.ic v(q)={vdd} v(qb)=0
.ic v(lq1)=0  v(lqb1)={vdd}  v(lq2)=0  v(lqb2)={vdd}  v(lq3)=0  v(lqb3)={vdd}
.ic v(lq4)=0  v(lqb4)={vdd}  v(lq5)=0  v(lqb5)={vdd}  v(lq6)=0  v(lqb6)={vdd}
.ic v(lq7)=0  v(lqb7)={vdd}  v(lq8)=0  v(lqb8)={vdd}  v(lq9)=0  v(lqb9)={vdd}
.ic v(lq10)=0 v(lqb10)={vdd} v(lq11)=0 v(lqb11)={vdd} v(lq12)=0 v(lqb12)={vdd}
.ic v(lq13)=0 v(lqb13)={vdd} v(lq14)=0 v(lqb14)={vdd} v(lq15)=0 v(lqb15)={vdd}

* ============================================================================
* Measurements
* ============================================================================
* state before each timed pulse
.meas tran q_before_rise   find v(q)  at=7.9n
.meas tran qb_before_rise  find v(qb) at=7.9n
.meas tran q_before_fall   find v(q)  at=24.9n
.meas tran qb_before_fall  find v(qb) at=24.9n

* pulse A, writing 1
.meas tran wl_up_a    when v(wl)={vdd/2} rise=1 td=7.9n
.meas tran wl_down_a  when v(wl)={vdd/2} fall=1 td=7.9n
.meas tran cross_a    when v(q)=v(qb)    cross=1 td=7.9n
.meas tran hold_a     find par('v(q)-v(qb)') at=13.9n
.meas tran flip_rise_ns param='(cross_a-wl_up_a)*1e9'
.meas tran wl_pulse_a_ns param='(wl_down_a-wl_up_a)*1e9'

* pulse B, writing 0
.meas tran wl_up_b    when v(wl)={vdd/2} rise=1 td=24.9n
.meas tran wl_down_b  when v(wl)={vdd/2} fall=1 td=24.9n
.meas tran cross_b    when v(q)=v(qb)    cross=1 td=24.9n
.meas tran hold_b     find par('v(qb)-v(q)') at=30.9n
.meas tran flip_fall_ns param='(cross_b-wl_up_b)*1e9'
.meas tran wl_pulse_b_ns param='(wl_down_b-wl_up_b)*1e9'

* A flip counts when the cell starts opposite, crosses within 3 ns of the
* wordline rise and before its fall, and still holds before the next access.
.meas tran write_flips param='((q_before_rise < 0.2*vdd) && (cross_a < min(wl_down_a, wl_up_a+3n)) && (hold_a > 0.8*vdd) ? 1 : 0) + ((q_before_fall > 0.8*vdd) && (cross_b < min(wl_down_b, wl_up_b+3n)) && (hold_b > 0.8*vdd) ? 1 : 0)'

* read split, 60 mV on the discharging bitline
.meas tran wl_up_r1   when v(wl)={vdd/2}  rise=1 td=13.9n
.meas tran split_r1   when par('v(bl)-v(blb)')=0.06 rise=1 td=13.9n
.meas tran wl_up_r0   when v(wl)={vdd/2}  rise=1 td=30.9n
.meas tran split_r0   when par('v(blb)-v(bl)')=0.06 rise=1 td=30.9n
.meas tran split_read1_ns param='(split_r1-wl_up_r1)*1e9'
.meas tran split_read0_ns param='(split_r0-wl_up_r0)*1e9'
.meas tran split_ns param='max(split_read1_ns, split_read0_ns)'

* ============================================================================
* Analyses
* ============================================================================
* Every vector is saved, because the par() measures read nodes that ngspice
* names itself.
.control
let vmax = @vdd[dc]
let vwlhigh = -@vdd[dc]

* butterfly: wordline high, bitlines clamped to VDD, Q then QB forced
* Device bypass is on for the two sweeps only. It moved no butterfly point by
* more than 1 uV, while in the transient it moved the split time by 1.5 ps.
option bypass=1
alter vwldc dc = $&vwlhigh
alter rclbl  resistance = 1
alter rclblb resistance = 1
set wr_singlescale
set wr_vecnames
alter rfq resistance = 1
dc vfq 0 $&vmax 0.01
wrdata snm_force_q.txt v(q) v(qb)
alter rfq  resistance = 1e12
alter rfqb resistance = 1
dc vfqb 0 $&vmax 0.01
wrdata snm_force_qb.txt v(q) v(qb)

* writes and reads from the initial state
option bypass=0
alter rfqb   resistance = 1e12
alter rclbl  resistance = 1e12
alter rclblb resistance = 1e12
alter vwldc dc = 0
tran 0.1n 34n

* Batch mode would run the measures a second time after this block, and that
* pass fails, so the block ends here.
quit
.endc

.end
