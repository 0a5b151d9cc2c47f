* ============================================================================
* stelpa_bias.spice  50 uA NMOS sink mirrors for the slice
* ============================================================================

.subckt stelpa_bias iin ickrx itxdq itxckp itxckn vdd vss

* Self-cascode mirrors
* Every leg is a 40 um bottom device under a 160 um top device with the
* same gate. A true cascode does not fit, because a W 4 L 1 PMOS diode at
* 50 uA pulls the output down to 0.16 V at ss. The wide top device keeps
* the bottom drain near 0.08 V in the input leg and every output leg, so
* the copy error stays within 5% from 0.15 V to 1.1 V.

* Input leg
xmin   nin    iin    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 15 at L 1, 1.25 uA/um, nfet tt table
xminc  iin    iin    nin    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gm/ID 20 at L 0.5, 0.31 uA/um, nfet tt table

* Clock receiver leg
xmckrx nck    iin    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xmin, 1:1
xmckrxc ickrx  iin    nck    vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xminc, 1:1

* Predriver step legs, one for each stelpa_mux2pdrv
* The predriver's PMOS diode holds each output near 0.65 V, inside the
* copy range. The predriver's delay step scales with this current.
xmtxd  ntxd   iin    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xmin, 1:1
xmtxdc itxdq  iin    ntxd   vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xminc, 1:1
xmtxp  ntxp   iin    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xmin, 1:1
xmtxpc itxckp iin    ntxp   vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xminc, 1:1
xmtxn  ntxn   iin    vss    vss    sky130_fd_pr__nfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xmin, 1:1
xmtxnc itxckn iin    ntxn   vss    sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of xminc, 1:1

* Wire loads, 0.1 fF/um
cw_iin     iin     vss 5f    $ 50 um
cw_ickrx   ickrx   vss 20f   $ 200 um to the clock receiver
cw_itxdq   itxdq   vss 20f   $ 200 um to each predriver
cw_itxckp  itxckp  vss 20f
cw_itxckn  itxckn  vss 20f

.ends stelpa_bias
