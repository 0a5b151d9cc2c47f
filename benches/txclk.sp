stelpa txclk bench: stagger select, release phase, runts and serializer
* ============================================================================
* txclk.sp  TX clocking and serializer at one corner
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd     0  {vdd}
vvddq   vddq    0  {vddq}

* ----------------------------------------------------------------------------
* 800 MHz clock pairs through 50 ohm
* ----------------------------------------------------------------------------
* 83.3 ps ramps give 50 ps from 20 to 80%. clk0 crosses mid-swing rising at
* every multiple of 1.25 ns, and clk90 312.5 ps later.
vck0    ck0_src   0  pulse(0 {vdd} 1208.35p 83.3p 83.3p 541.7p 1250p)
vck0b   ck0b_src  0  pulse({vdd} 0 1208.35p 83.3p 83.3p 541.7p 1250p)
vck90   ck90_src  0  pulse(0 {vdd} 1520.85p 83.3p 83.3p 541.7p 1250p)
vck90b  ck90b_src 0  pulse({vdd} 0 1520.85p 83.3p 83.3p 541.7p 1250p)
rck0    ck0_src   ck0    50
rck0b   ck0b_src  ck0b   50
rck90   ck90_src  ck90   50
rck90b  ck90b_src ck90b  50

* ----------------------------------------------------------------------------
* Power-on reset through a kit buffer
* ----------------------------------------------------------------------------
* Four resets, two with each select. Each is released 2 ns after it starts
* plus 2/8 or 6/8 of a clock period. The first is held 3.75 ns longer and the
* third 1.25 ns longer, so that the select synchroniser has seen more than
* three clk0 periods of the select before the release. At 2/8 the por
* net falls about 40 ps before a clk0 rising crossing at the pins at tt.
* This is just past the point at which the free divider starts one period
* later, which the 16-reset sweep of txclk_sweep.sp places between 1/8 and
* 2/8 at tt and ff and between 0 and 1/8 at ss. 6/8 is half a period away.
* The second and third resets start about 0.7 ns after the first ck200
* rising edge of the release before them at ss, and the post script fails
* if that edge comes after the next reset or select change.
vpor    por_src 0 pwl(
+ 0 {vdd}  6.062n {vdd}  6.146n 0
+ 16.250n 0  16.333n {vdd}  19.188n {vdd}  19.271n 0
+ 28.750n 0  28.833n {vdd}  32.938n {vdd}  33.021n 0
+ 43.750n 0  43.833n {vdd}  46.062n {vdd}  46.146n 0 )
xporbuf por_src 0 0 vdd vdd por         sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Stagger select through 50 ohm
* ----------------------------------------------------------------------------
* clk90 is selected from the third reset on. The select then falls 50 ps
* after the clk0 rising crossing at 57.5 ns and rises 900 ps after the one
* at 97.5 ns.
vsel    sel_src 0 pwl(
+ 0 0  28.850n 0  28.933n {vdd}
+ 57.5083n {vdd}  57.5917n 0
+ 98.3583n 0  98.4417n {vdd} )
rsel    sel_src sel90  50

* ----------------------------------------------------------------------------
* Gearbox stand-in through kit buffers
* ----------------------------------------------------------------------------
* PRBS7, eight bits a word, d0 first. Words change 1.2 ns after the clk0
* edges on which ck200 rises once the stagger changes start, and reach the
* serializer 0.4 to 0.9 ns after ck200 rises, as from the gearbox.
vd0     d0_src 0 pwl(0 0
+ 66.2n 0  66.2833n {vdd}  71.2n {vdd}  71.2833n 0  76.2n 0  76.2833n {vdd}  81.2n {vdd}  81.2833n 0
+ 96.2n 0  96.2833n {vdd}  116.2n {vdd}  116.2833n 0  126.2n 0  126.2833n {vdd}  131.2n {vdd}  131.2833n 0
+ 146.2n 0  146.2833n {vdd} )
vd1     d1_src 0 pwl(0 0
+ 66.2n 0  66.2833n {vdd}  71.2n {vdd}  71.2833n 0  76.2n 0  76.2833n {vdd}  86.2n {vdd}  86.2833n 0
+ 96.2n 0  96.2833n {vdd}  111.2n {vdd}  111.2833n 0  116.2n 0  116.2833n {vdd}  121.2n {vdd}  121.2833n 0
+ 126.2n 0  126.2833n {vdd}  131.2n {vdd}  131.2833n 0  141.2n 0  141.2833n {vdd} )
vd2     d2_src 0 pwl(0 0
+ 61.2n 0  61.2833n {vdd}  86.2n {vdd}  86.2833n 0  91.2n 0  91.2833n {vdd}  96.2n {vdd}  96.2833n 0
+ 116.2n 0  116.2833n {vdd}  131.2n {vdd}  131.2833n 0  146.2n 0  146.2833n {vdd} )
vd3     d3_src 0 pwl(0 0
+ 66.2n 0  66.2833n {vdd}  71.2n {vdd}  71.2833n 0  81.2n 0  81.2833n {vdd}  86.2n {vdd}  86.2833n 0
+ 96.2n 0  96.2833n {vdd}  106.2n {vdd}  106.2833n 0  111.2n 0  111.2833n {vdd}  121.2n {vdd}  121.2833n 0
+ 126.2n 0  126.2833n {vdd}  131.2n {vdd}  131.2833n 0  136.2n 0  136.2833n {vdd}  146.2n {vdd}  146.2833n 0 )
vd4     d4_src 0 pwl(0 0
+ 56.2n 0  56.2833n {vdd}  66.2n {vdd}  66.2833n 0  71.2n 0  71.2833n {vdd}  91.2n {vdd}  91.2833n 0
+ 96.2n 0  96.2833n {vdd}  106.2n {vdd}  106.2833n 0  121.2n 0  121.2833n {vdd}  131.2n {vdd}  131.2833n 0
+ 136.2n 0  136.2833n {vdd}  141.2n {vdd}  141.2833n 0 )
vd5     d5_src 0 pwl(0 0
+ 56.2n 0  56.2833n {vdd}  61.2n {vdd}  61.2833n 0  71.2n 0  71.2833n {vdd}  76.2n {vdd}  76.2833n 0
+ 81.2n 0  81.2833n {vdd}  96.2n {vdd}  96.2833n 0  101.2n 0  101.2833n {vdd}  116.2n {vdd}  116.2833n 0
+ 126.2n 0  126.2833n {vdd}  136.2n {vdd}  136.2833n 0  146.2n 0  146.2833n {vdd} )
vd6     d6_src 0 pwl(0 0
+ 51.2n 0  51.2833n {vdd}  56.2n {vdd}  56.2833n 0  66.2n 0  66.2833n {vdd}  71.2n {vdd}  71.2833n 0
+ 76.2n 0  76.2833n {vdd}  81.2n {vdd}  81.2833n 0  86.2n 0  86.2833n {vdd}  91.2n {vdd}  91.2833n 0
+ 96.2n 0  96.2833n {vdd}  131.2n {vdd}  131.2833n 0 )
vd7     d7_src 0 pwl(0 0
+ 81.2n 0  81.2833n {vdd}  86.2n {vdd}  86.2833n 0  111.2n 0  111.2833n {vdd}  121.2n {vdd}  121.2833n 0
+ 141.2n 0  141.2833n {vdd}  146.2n {vdd}  146.2833n 0 )
xbd0    d0_src 0 0 vdd vdd d0              sky130_fd_sc_hd__buf_1
xbd1    d1_src 0 0 vdd vdd d1              sky130_fd_sc_hd__buf_1
xbd2    d2_src 0 0 vdd vdd d2              sky130_fd_sc_hd__buf_1
xbd3    d3_src 0 0 vdd vdd d3              sky130_fd_sc_hd__buf_1
xbd4    d4_src 0 0 vdd vdd d4              sky130_fd_sc_hd__buf_1
xbd5    d5_src 0 0 vdd vdd d5              sky130_fd_sc_hd__buf_1
xbd6    d6_src 0 0 vdd vdd d6              sky130_fd_sc_hd__buf_1
xbd7    d7_src 0 0 vdd vdd d7              sky130_fd_sc_hd__buf_1
cw_d0   d0 0  10f
cw_d1   d1 0  10f
cw_d2   d2 0  10f
cw_d3   d3 0  10f
cw_d4   d4 0  10f
cw_d5   d5 0  10f
cw_d6   d6 0  10f
cw_d7   d7 0  10f

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
xtx     ck0 ck0b ck90 ck90b sel90 por ck800 ck800b ck400 ck200 ckw ckr200 vdd 0  stelpa_txclk
xser    d0 d1 d2 d3 d4 d5 d6 d7 ck800 ck800b ck400 ck200 de do vdd 0           stelpa_ser8to2

* ----------------------------------------------------------------------------
* Next stages
* ----------------------------------------------------------------------------
* The driver's pad is held by the termination alone. The kit ESD diodes of
* the pad cell stall this transient, and they load only the driver.
* the predriver's step bias from the bias cell, fed by a 50 uA Norton source
iref_tx vdd iin_tx 50u
rref_tx vdd iin_tx 1meg
xbias_tx iin_tx ickrx_tx itxdq itxckp_tx itxckn_tx vdd 0 stelpa_bias
xld_ckrx ickrx_tx ickrx_tx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_ckp itxckp_tx itxckp_tx vddq vddq sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xld_ckn itxckn_tx itxckn_tx vddq vddq sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmux    de do ck800 ck800b pu pdn itxdq vdd vddq 0  stelpa_mux2pdrv
xdrv    pu pdn pad vddq 0                     stelpa_poddrv
xterm   pad vddq                              stelpa_term

* RTL boundary buffers, 0.1 fF/um wire
xbufw   ckw    0 0 vdd vdd ckw_rtl            sky130_fd_sc_hd__buf_2
xbufr   ckr200 0 0 vdd vdd ckr200_rtl         sky130_fd_sc_hd__buf_2
xbuf2   ck200  0 0 vdd vdd ck200_rtl          sky130_fd_sc_hd__buf_2
cw_ckw     ckw    0  20f
cw_ckr200  ckr200 0  20f
cw_ck200   ck200  0  20f
cl_ckw     ckw_rtl    0  20f
cl_ckr200  ckr200_rtl 0  20f
cl_ck200   ck200_rtl  0  20f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The post script reads txclk.raw and prints every figure.
.save v(ck0) v(por) v(sel90) v(ck800) v(ck800b) v(ck400) v(ck200)
.save v(ckw) v(ckr200) v(xtx.rel) v(de) v(do)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

* The step limit is given, because without it ngspice holds every step to
* the 5 ps print step. At 17.5 ps every saved edge of the tt run stayed
* within 2.8 ps of a run at 5 ps and every figure within 1.7 ps. A limit of
* 10 ps keeps them within 0.7 ps but needs about a quarter more Newton
* iterations. KLU cuts factoring and solving by about four times. The run
* ends about 1 ns after the last ck800 edge that the fifth word since the
* first select change needs at ss, so five words (40 bits) are compared at
* tt and ss.
.options klu

.control
tran 5p 148n 0 17.5p
write txclk.raw
.endc

.end
