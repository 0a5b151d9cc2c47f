stelpa txclk sweep: release phase over one period, runts and serializer
* ============================================================================
* txclk_sweep.sp  TX clocking with the full 16-reset release sweep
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
* Sixteen resets, 13.75 ns apart. Each is released 2 ns after it starts plus
* one eighth of a clock period more than the one before, so every eight
* releases cover one period. The first eight run with clk0 selected and the
* last eight with clk90. The first and the ninth reset are held 3.75 ns
* longer, so that the select synchroniser has flushed before the release.
vpor    por_src 0 pwl(
+ 0 {vdd}  5.750n {vdd}  5.833n 0
+ 17.500n 0  17.583n {vdd}  19.656n {vdd}  19.740n 0
+ 31.250n 0  31.333n {vdd}  33.562n {vdd}  33.646n 0
+ 45.000n 0  45.083n {vdd}  47.469n {vdd}  47.552n 0
+ 58.750n 0  58.833n {vdd}  61.375n {vdd}  61.458n 0
+ 72.500n 0  72.583n {vdd}  75.281n {vdd}  75.365n 0
+ 86.250n 0  86.333n {vdd}  89.188n {vdd}  89.271n 0
+ 100.000n 0  100.083n {vdd}  103.094n {vdd}  103.177n 0
+ 113.750n 0  113.833n {vdd}  119.500n {vdd}  119.583n 0
+ 131.250n 0  131.333n {vdd}  133.406n {vdd}  133.490n 0
+ 145.000n 0  145.083n {vdd}  147.312n {vdd}  147.396n 0
+ 158.750n 0  158.833n {vdd}  161.219n {vdd}  161.302n 0
+ 172.500n 0  172.583n {vdd}  175.125n {vdd}  175.208n 0
+ 186.250n 0  186.333n {vdd}  189.031n {vdd}  189.115n 0
+ 200.000n 0  200.083n {vdd}  202.938n {vdd}  203.021n 0
+ 213.750n 0  213.833n {vdd}  216.844n {vdd}  216.927n 0 )
xporbuf por_src 0 0 vdd vdd por         sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Stagger select through 50 ohm
* ----------------------------------------------------------------------------
* clk90 is selected from the ninth reset on. The select then falls 50 ps
* after the clk0 rising crossing at 227.5 ns and rises 900 ps after the one
* at 267.5 ns.
vsel    sel_src 0 pwl(
+ 0 0  113.850n 0  113.933n {vdd}
+ 227.5083n {vdd}  227.5917n 0
+ 268.3583n 0  268.4417n {vdd} )
rsel    sel_src sel90  50

* ----------------------------------------------------------------------------
* Gearbox stand-in through kit buffers
* ----------------------------------------------------------------------------
* PRBS7, eight bits a word, d0 first. Words change 1.2 ns after the clk0
* edges on which ck200 rises once the stagger changes start, and reach the
* serializer 0.4 to 0.9 ns after ck200 rises, as from the gearbox.
vd0     d0_src 0 pwl(0 0
+ 236.2n 0  236.2833n {vdd}  241.2n {vdd}  241.2833n 0  246.2n 0  246.2833n {vdd}  251.2n {vdd}  251.2833n 0
+ 266.2n 0  266.2833n {vdd}  286.2n {vdd}  286.2833n 0  296.2n 0  296.2833n {vdd}  301.2n {vdd}  301.2833n 0
+ 316.2n 0  316.2833n {vdd} )
vd1     d1_src 0 pwl(0 0
+ 236.2n 0  236.2833n {vdd}  241.2n {vdd}  241.2833n 0  246.2n 0  246.2833n {vdd}  256.2n {vdd}  256.2833n 0
+ 266.2n 0  266.2833n {vdd}  281.2n {vdd}  281.2833n 0  286.2n 0  286.2833n {vdd}  291.2n {vdd}  291.2833n 0
+ 296.2n 0  296.2833n {vdd}  301.2n {vdd}  301.2833n 0  311.2n 0  311.2833n {vdd} )
vd2     d2_src 0 pwl(0 0
+ 231.2n 0  231.2833n {vdd}  256.2n {vdd}  256.2833n 0  261.2n 0  261.2833n {vdd}  266.2n {vdd}  266.2833n 0
+ 286.2n 0  286.2833n {vdd}  301.2n {vdd}  301.2833n 0  316.2n 0  316.2833n {vdd} )
vd3     d3_src 0 pwl(0 0
+ 236.2n 0  236.2833n {vdd}  241.2n {vdd}  241.2833n 0  251.2n 0  251.2833n {vdd}  256.2n {vdd}  256.2833n 0
+ 266.2n 0  266.2833n {vdd}  276.2n {vdd}  276.2833n 0  281.2n 0  281.2833n {vdd}  291.2n {vdd}  291.2833n 0
+ 296.2n 0  296.2833n {vdd}  301.2n {vdd}  301.2833n 0  306.2n 0  306.2833n {vdd}  316.2n {vdd}  316.2833n 0 )
vd4     d4_src 0 pwl(0 0
+ 226.2n 0  226.2833n {vdd}  236.2n {vdd}  236.2833n 0  241.2n 0  241.2833n {vdd}  261.2n {vdd}  261.2833n 0
+ 266.2n 0  266.2833n {vdd}  276.2n {vdd}  276.2833n 0  291.2n 0  291.2833n {vdd}  301.2n {vdd}  301.2833n 0
+ 306.2n 0  306.2833n {vdd}  311.2n {vdd}  311.2833n 0 )
vd5     d5_src 0 pwl(0 0
+ 226.2n 0  226.2833n {vdd}  231.2n {vdd}  231.2833n 0  241.2n 0  241.2833n {vdd}  246.2n {vdd}  246.2833n 0
+ 251.2n 0  251.2833n {vdd}  266.2n {vdd}  266.2833n 0  271.2n 0  271.2833n {vdd}  286.2n {vdd}  286.2833n 0
+ 296.2n 0  296.2833n {vdd}  306.2n {vdd}  306.2833n 0  316.2n 0  316.2833n {vdd} )
vd6     d6_src 0 pwl(0 0
+ 221.2n 0  221.2833n {vdd}  226.2n {vdd}  226.2833n 0  236.2n 0  236.2833n {vdd}  241.2n {vdd}  241.2833n 0
+ 246.2n 0  246.2833n {vdd}  251.2n {vdd}  251.2833n 0  256.2n 0  256.2833n {vdd}  261.2n {vdd}  261.2833n 0
+ 266.2n 0  266.2833n {vdd}  301.2n {vdd}  301.2833n 0 )
vd7     d7_src 0 pwl(0 0
+ 251.2n 0  251.2833n {vdd}  256.2n {vdd}  256.2833n 0  281.2n 0  281.2833n {vdd}  291.2n {vdd}  291.2833n 0
+ 311.2n 0  311.2833n {vdd}  316.2n {vdd}  316.2833n 0 )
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
* the 5 ps print step (33 CPU minutes at tt). At 10 ps every saved edge of
* the tt run stayed within 1.1 ps of the 5 ps run, while 20 ps moved edges
* by up to 3.7 ps. KLU cuts factoring and solving by about four times.
.options klu

.control
tran 5p 320n 0 10p
write txclk.raw
.endc

.end
