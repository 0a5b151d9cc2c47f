stelpa driver bench: half-rate mux, predriver and POD driver into the channel
* ============================================================================
* driver.sp  Mux, predriver and POD driver at one corner
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The slice under test has its own vdd and vddq sources so that the energy
* figure holds only the mux, predriver, driver, pad and termination.
vvdd    vdd     0  {vdd}
vvddq   vddq    0  {vddq}
vbuf    vbuf    0  {vdd}

* ----------------------------------------------------------------------------
* Forwarded 800 MHz clock
* ----------------------------------------------------------------------------
* 83 ps ramps give 50 ps from 20 to 80%. The first rising crossing of ck800
* is at 2.0 ns, where bit 0 starts.
vck     ck_src  0  pulse(0 {vdd} 708p 83p 83p 542p 1250p)
vckb    ckb_src 0  pulse({vdd} 0 708p 83p 83p 542p 1250p)
rck     ck_src  ck800   50
rckb    ckb_src ck800b  50

* ----------------------------------------------------------------------------
* Serializer outputs through kit buffers
* ----------------------------------------------------------------------------
* Pattern, bit 0 first: 8 zeros, 8 ones, an isolated zero in 7 ones,
* 8 zeros, an isolated one in 7 zeros, 8 bits of 10, then 8 ones.
* de changes in the middle of the ck800 low phase and do in the middle of
* the high phase, 100 ps early for the buffer delay.
vde_in  de_in 0 pwl(
+ 0 0  6588p 0  6638p {vdd}  11588p {vdd}  11638p 0  12838p 0
+ 12888p {vdd}  16588p {vdd}  16638p 0  21588p 0  21638p {vdd}  22838p {vdd}
+ 22888p 0  26588p 0  26638p {vdd} )
vdo_in  do_in 0 pwl(
+ 0 0  7212p 0  7262p {vdd}  17212p {vdd}  17262p 0  37212p 0
+ 37262p {vdd} )
xbufe   de_in 0 0 vbuf vbuf de  sky130_fd_sc_hd__buf_2
xbufo   do_in 0 0 vbuf vbuf do  sky130_fd_sc_hd__buf_2
cw_de   de  0  10f
cw_do   do  0  10f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xmux    de do ck800 ck800b pu pdn vdd vddq 0  stelpa_mux2pdrv
xdrv    pu pdn pad vddq 0                     stelpa_poddrv

* ----------------------------------------------------------------------------
* Pad, line and far-end termination
* ----------------------------------------------------------------------------
* Without rel=10 on the lossless line ngspice stops part-way through the
* pattern with a time step too small.
xpad    pad vddq 0                            stelpa_pad
tline   pad 0 far 0  z0=50 td=200p rel=10
xfpad   far vddq 0                            stelpa_pad
xterm   far vddq                              stelpa_term

* ----------------------------------------------------------------------------
* Static drivers for the DC resistance
* ----------------------------------------------------------------------------
* Each copy sees its own pad source at the low level (0.4 VDDQ) or at the
* middle of the eye (0.7 VDDQ).
vronq   ronq   0  {vddq}
vgon    gon    0  0
vgoff   goff   0  {vddq}
vpulo   pulo   0  {0.4*vddq}
vpumid  pumid  0  {0.7*vddq}
vpdlo   pdlo   0  {0.4*vddq}
vpdmid  pdmid  0  {0.7*vddq}
xronpu1 gon  gon  pulo  ronq 0                stelpa_poddrv
xronpu2 gon  gon  pumid ronq 0                stelpa_poddrv
xronpd1 goff goff pdlo  ronq 0                stelpa_poddrv
xronpd2 goff goff pdmid ronq 0                stelpa_poddrv

.control
set wr_singlescale

* ----------------------------------------------------------------------------
* DC resistance
* ----------------------------------------------------------------------------
* Each figure is the level, low or middle, that lies farther from 40 ohm.
op
let ron_pu_lo  = (v(ronq) - v(pulo))/i(vpulo)
let ron_pu_mid = (v(ronq) - v(pumid))/i(vpumid)
let ron_pd_lo  = -v(pdlo)/i(vpdlo)
let ron_pd_mid = -v(pdmid)/i(vpdmid)
let ron_pu = ron_pu_lo
if abs(ron_pu_mid - 40) > abs(ron_pu_lo - 40)
  let ron_pu = ron_pu_mid
end
let ron_pd = ron_pd_lo
if abs(ron_pd_mid - 40) > abs(ron_pd_lo - 40)
  let ron_pd = ron_pd_mid
end
echo "ron_pu_ohm = $&ron_pu"
echo "ron_pd_ohm = $&ron_pd"

* ----------------------------------------------------------------------------
* Pattern
* ----------------------------------------------------------------------------
* Device currents are read inside the driver because the supply pins also
* carry the junction and gate charging currents, which are no crowbar.
save v(pad) v(vdd) v(vddq) i(vvdd) i(vvddq)
+ @m.xdrv.xmpu1.msky130_fd_pr__pfet_01v8[id] @m.xdrv.xmpu2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdrv.xmpu3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdrv.xmda.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xmdb.msky130_fd_pr__nfet_01v8[id]
+ @m.xdrv.xmdc.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xmdd.msky130_fd_pr__nfet_01v8[id]
tran 2p 44n

* Settled levels at the end of the first runs of zeros and ones
meas tran vlow  find v(pad) at=6.95n
meas tran vhigh find v(pad) at=11.95n
let v20  = vlow + 0.2*(vhigh - vlow)
let v50  = vlow + 0.5*(vhigh - vlow)
let v80  = vlow + 0.8*(vhigh - vlow)

* Edges after settled runs, bit 8 rising and bit 24 falling
meas tran rise20 when v(pad)=v20 rise=1 td=6.9n
meas tran rise80 when v(pad)=v80 rise=1 td=6.9n
meas tran fall80 when v(pad)=v80 fall=1 td=16.9n
meas tran fall20 when v(pad)=v20 fall=1 td=16.9n
let edge_rise = (rise80 - rise20)*1e12
let edge_fall = (fall20 - fall80)*1e12

* High time of bit 48 inside the 1010 run
meas tran high_start when v(pad)=v50 rise=1 td=31.7n
meas tran high_end   when v(pad)=v50 fall=1 td=$&high_start
let duty_err = (high_end - high_start)*1e12 - 625

* Crowbar, the smaller of the two device currents at each instant
let ipu = abs(@m.xdrv.xmpu1.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xmpu2.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xmpu3.msky130_fd_pr__pfet_01v8[id])
let ipd = abs(@m.xdrv.xmda.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xmdb.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xmdc.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xmdd.msky130_fd_pr__nfet_01v8[id])
let both = (ipu + ipd - abs(ipu - ipd))/2
meas tran crowbar max both from=2n to=42n
let crowbar_ua = crowbar*1e6

* Energy over the 64 bits from 2 ns
meas tran charge_vdd  integ i(vvdd)  from=2n to=42n
meas tran charge_vddq integ i(vvddq) from=2n to=42n
let energy = -(v(vdd)[0]*charge_vdd + v(vddq)[0]*charge_vddq)/64*1e12

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "edge_rise_ps = $&edge_rise"
echo "edge_fall_ps = $&edge_fall"
echo "duty_err_ps = $&duty_err"
echo "crowbar_ua = $&crowbar_ua"
echo "energy_pj_per_bit = $&energy"
.endc

.end
