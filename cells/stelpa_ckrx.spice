* ============================================================================
* stelpa_ckrx.spice  Forwarded-clock receiver to CMOS
* ============================================================================

.subckt stelpa_ckrx ckp ckn ibias rck rckb vdd vddq vss

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------

* The pair is terminated at each receive pad by stelpa_term, 60 ohm to
* VDDQ, as the DQ is. A differential termination with its centre tap on a
* capacitor left the common mode to the POD drivers alone: their pull-up
* turns on only after the last pull-down leg is off, so at 800 MHz the
* pull-downs won and the common mode fell below the input pair's reach.
* vddq is not used inside.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* The PMOS diode is wide so that it drops little of VDD. At W 2 it left the
* bias cell's output at 0.10 V at ss, -20 C and 1.71 V, below the 0.15 V
* that its self-cascode mirror needs.
Xbiasd       ibias      ibias      vdd        vdd        sky130_fd_pr__pfet_01v8        w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58       $ 50 uA diode, L 0.5 for matching
Xbiasm       nbias      ibias      vdd        vdd        sky130_fd_pr__pfet_01v8        w=8     l=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58       $ 1:1 copy into the NMOS diode
Xbiasn       nbias      nbias      vss        vss        sky130_fd_pr__nfet_01v8        w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58        $ 50 uA diode for the tails

* ----------------------------------------------------------------------------
* Input amplifier
* ----------------------------------------------------------------------------

* first stage
Xtail1       tail1      nbias      vss        vss        sky130_fd_pr__nfet_01v8        w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  $ 200 uA, 4x the diode
Xin1p        amp1n      ckp        tail1      vss        sky130_fd_pr__nfet_01v8_lvt    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58        $ LVT keeps the tail in saturation at 0.7 V common mode
Xin1n        amp1p      ckn        tail1      vss        sky130_fd_pr__nfet_01v8_lvt    w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58        $ LVT keeps the tail in saturation at 0.7 V common mode
Xload1p      vdd        amp1p      vss                   sky130_fd_pr__res_high_po      w=0.69  l=3.6                                                $ 2 kohm, 0.4 V swing at 200 uA
Xload1n      vdd        amp1n      vss                   sky130_fd_pr__res_high_po      w=0.69  l=3.6                                                $ 2 kohm, 0.4 V swing at 200 uA

* second stage
Xtail2       tail2      nbias      vss        vss        sky130_fd_pr__nfet_01v8        w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  $ 200 uA, 4x the diode
Xin2p        amp2n      amp1p      tail2      vss        sky130_fd_pr__nfet_01v8        w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58        $ gain 3 at 100 uA a side
Xin2n        amp2p      amp1n      tail2      vss        sky130_fd_pr__nfet_01v8        w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58        $ gain 3 at 100 uA a side
Xload2p      vdd        amp2p      vss                   sky130_fd_pr__res_high_po      w=0.69  l=3.6                                                $ 2 kohm, 0.4 V swing at 200 uA
Xload2n      vdd        amp2n      vss                   sky130_fd_pr__res_high_po      w=0.69  l=3.6                                                $ 2 kohm, 0.4 V swing at 200 uA

* ----------------------------------------------------------------------------
* Conversion to CMOS
* ----------------------------------------------------------------------------

* The converter inputs are AC coupled and held at the trip point of a
* replica inverter, so neither the amplifier's common mode nor the corner
* moves the switching threshold. The coupling settles with a time constant
* of about 2.5 ns at ss, so delay and duty need about 20 ns after the clock
* starts to come within 0.2 ps of their final values.
Xtrip_n      trip       trip       vss        vss        sky130_fd_pr__nfet_01v8        w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26        $ replica of the converter inverter
Xtrip_p      trip       trip       vdd        vdd        sky130_fd_pr__pfet_01v8        w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58        $ replica of the converter inverter
Xctrip       trip       vss                              sky130_fd_pr__cap_mim_m3_1     w=10    l=10                                                 $ 200 fF keeps the kick from both inputs off the reference
Xccp         amp2p      conv_p                           sky130_fd_pr__cap_mim_m3_1     w=7     l=7                                                  $ 110 fF, 10x the inverter gate
Xccn         amp2n      conv_n                           sky130_fd_pr__cap_mim_m3_1     w=7     l=7                                                  $ 110 fF, 10x the inverter gate
Xrbp         trip       conv_p     vss                   sky130_fd_pr__res_high_po      w=0.35  l=16                                                 $ 15 kohm, high-pass corner 100 MHz
Xrbn         trip       conv_n     vss                   sky130_fd_pr__res_high_po      w=0.35  l=16                                                 $ 15 kohm, high-pass corner 100 MHz
Xconvp_n     inv_p      conv_p     vss        vss        sky130_fd_pr__nfet_01v8        w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26        $ same size as the replica
Xconvp_p     inv_p      conv_p     vdd        vdd        sky130_fd_pr__pfet_01v8        w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58        $ same size as the replica
Xconvn_n     inv_n      conv_n     vss        vss        sky130_fd_pr__nfet_01v8        w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26        $ same size as the replica
Xconvn_p     inv_n      conv_n     vdd        vdd        sky130_fd_pr__pfet_01v8        w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58        $ same size as the replica

* restoring inverters
Xrestorep_n  square_p   inv_p      vss        vss        sky130_fd_pr__nfet_01v8        w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58        $ FO3, inv_delay table
Xrestorep_p  square_p   inv_p      vdd        vdd        sky130_fd_pr__pfet_01v8        w=2.4   l=0.15  ad=0.696  as=0.696  pd=5.38   ps=5.38        $ FO3, inv_delay table
Xrestoren_n  square_n   inv_n      vss        vss        sky130_fd_pr__nfet_01v8        w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58        $ FO3, inv_delay table
Xrestoren_p  square_n   inv_n      vdd        vdd        sky130_fd_pr__pfet_01v8        w=2.4   l=0.15  ad=0.696  as=0.696  pd=5.38   ps=5.38        $ FO3, inv_delay table

* cross-coupled pair, pulls both phases together
Xxcp_n       square_p   square_n   vss        vss        sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42        $ a third of the restoring inverter
Xxcp_p       square_p   square_n   vdd        vdd        sky130_fd_pr__pfet_01v8        w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26        $ a third of the restoring inverter
Xxcn_n       square_n   square_p   vss        vss        sky130_fd_pr__nfet_01v8        w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42        $ a third of the restoring inverter
Xxcn_p       square_n   square_p   vdd        vdd        sky130_fd_pr__pfet_01v8        w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26        $ a third of the restoring inverter

* output drivers
Xoutp_n      rck        square_n   vss        vss        sky130_fd_pr__nfet_01v8        w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58        $ 20 fF of deskew input and wire
Xoutp_p      rck        square_n   vdd        vdd        sky130_fd_pr__pfet_01v8        w=4.8   l=0.15  ad=1.392  as=1.392  pd=10.18  ps=10.18       $ 20 fF of deskew input and wire
Xoutn_n      rckb       square_p   vss        vss        sky130_fd_pr__nfet_01v8        w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58        $ 20 fF of deskew input and wire
Xoutn_p      rckb       square_p   vdd        vdd        sky130_fd_pr__pfet_01v8        w=4.8   l=0.15  ad=1.392  as=1.392  pd=10.18  ps=10.18       $ 20 fF of deskew input and wire

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* 0.1 fF/um
cw_amp1p      amp1p      vss   2f    $ 20 um
cw_amp1n      amp1n      vss   2f    $ 20 um
cw_amp2p      amp2p      vss   2f    $ 20 um
cw_amp2n      amp2n      vss   2f    $ 20 um
cw_square_p   square_p   vss   1f    $ 10 um
cw_square_n   square_n   vss   1f    $ 10 um
cw_rck        rck        vss   3f    $ 30 um to the cell edge
cw_rckb       rckb       vss   3f    $ 30 um to the cell edge

.ends stelpa_ckrx
