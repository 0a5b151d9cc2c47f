* ============================================================================
* stelpa_ser8to2.spice  8:2 serializer, two 4:1 mux trees
* ============================================================================

.subckt stelpa_ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck800 ck800b ck400 ck200 de do vdd vss

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------

* ck800, both polarities
xc8p_n          c8p        ck800b     vss        vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four flops, FO4, inv_delay table
xc8p_p          c8p        ck800b     vdd        vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ four flops, FO4, inv_delay table
xc8n_n          c8n        ck800      vss        vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four flops, FO4, inv_delay table
xc8n_p          c8n        ck800      vdd        vdd  sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ four flops, FO4, inv_delay table

* ck400 select
xc4n_n          c4n        ck400      vss        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ four TG gates and the next inverter
xc4n_p          c4n        ck400      vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four TG gates and the next inverter
xc4p_n          c4p        c4n        vss        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ four TG gates
xc4p_p          c4p        c4n        vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four TG gates

* ck200 load clock and select
xc2n_n          c2n        ck200      vss        vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ eight flops and eight TG gates
xc2n_p          c2n        ck200      vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ eight flops and eight TG gates
xc2p_n          c2p        c2n        vss        vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ eight flops and eight TG gates
xc2p_p          c2p        c2n        vdd        vdd  sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ eight flops and eight TG gates

* ----------------------------------------------------------------------------
* Load on ck200 falling
* ----------------------------------------------------------------------------
* The gearbox launches on ck200 rising, so the inputs have settled for
* about 1.8 ns when they are loaded.
xfl0_t1_n       fl0_ma     c2p        d0         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_t1_p       fl0_ma     c2n        d0         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_mg_n       fl0_mb     fl0_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl0_mg_p       fl0_mb     fl0_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl0_mk_n       fl0_mf     fl0_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl0_mk_p       fl0_mf     fl0_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl0_t2_n       fl0_ma     c2n        fl0_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_t2_p       fl0_ma     c2p        fl0_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_t3_n       fl0_sa     c2n        fl0_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_t3_p       fl0_sa     c2p        fl0_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_sg_n       r0         fl0_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl0_sg_p       r0         fl0_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl0_sk_n       fl0_sf     r0         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl0_sk_p       fl0_sf     r0         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl0_t4_n       fl0_sa     c2p        fl0_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl0_t4_p       fl0_sa     c2n        fl0_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_t1_n       fl1_ma     c2p        d1         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_t1_p       fl1_ma     c2n        d1         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_mg_n       fl1_mb     fl1_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl1_mg_p       fl1_mb     fl1_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl1_mk_n       fl1_mf     fl1_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl1_mk_p       fl1_mf     fl1_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl1_t2_n       fl1_ma     c2n        fl1_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_t2_p       fl1_ma     c2p        fl1_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_t3_n       fl1_sa     c2n        fl1_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_t3_p       fl1_sa     c2p        fl1_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_sg_n       r1         fl1_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl1_sg_p       r1         fl1_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl1_sk_n       fl1_sf     r1         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl1_sk_p       fl1_sf     r1         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl1_t4_n       fl1_sa     c2p        fl1_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl1_t4_p       fl1_sa     c2n        fl1_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_t1_n       fl2_ma     c2p        d2         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_t1_p       fl2_ma     c2n        d2         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_mg_n       fl2_mb     fl2_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl2_mg_p       fl2_mb     fl2_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl2_mk_n       fl2_mf     fl2_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl2_mk_p       fl2_mf     fl2_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl2_t2_n       fl2_ma     c2n        fl2_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_t2_p       fl2_ma     c2p        fl2_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_t3_n       fl2_sa     c2n        fl2_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_t3_p       fl2_sa     c2p        fl2_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_sg_n       r2         fl2_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl2_sg_p       r2         fl2_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl2_sk_n       fl2_sf     r2         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl2_sk_p       fl2_sf     r2         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl2_t4_n       fl2_sa     c2p        fl2_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl2_t4_p       fl2_sa     c2n        fl2_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_t1_n       fl3_ma     c2p        d3         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_t1_p       fl3_ma     c2n        d3         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_mg_n       fl3_mb     fl3_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl3_mg_p       fl3_mb     fl3_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl3_mk_n       fl3_mf     fl3_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl3_mk_p       fl3_mf     fl3_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl3_t2_n       fl3_ma     c2n        fl3_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_t2_p       fl3_ma     c2p        fl3_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_t3_n       fl3_sa     c2n        fl3_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_t3_p       fl3_sa     c2p        fl3_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_sg_n       r3         fl3_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl3_sg_p       r3         fl3_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl3_sk_n       fl3_sf     r3         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl3_sk_p       fl3_sf     r3         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl3_t4_n       fl3_sa     c2p        fl3_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl3_t4_p       fl3_sa     c2n        fl3_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_t1_n       fl4_ma     c2p        d4         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_t1_p       fl4_ma     c2n        d4         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_mg_n       fl4_mb     fl4_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl4_mg_p       fl4_mb     fl4_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl4_mk_n       fl4_mf     fl4_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl4_mk_p       fl4_mf     fl4_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl4_t2_n       fl4_ma     c2n        fl4_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_t2_p       fl4_ma     c2p        fl4_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_t3_n       fl4_sa     c2n        fl4_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_t3_p       fl4_sa     c2p        fl4_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_sg_n       r4         fl4_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl4_sg_p       r4         fl4_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl4_sk_n       fl4_sf     r4         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl4_sk_p       fl4_sf     r4         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl4_t4_n       fl4_sa     c2p        fl4_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl4_t4_p       fl4_sa     c2n        fl4_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_t1_n       fl5_ma     c2p        d5         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_t1_p       fl5_ma     c2n        d5         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_mg_n       fl5_mb     fl5_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl5_mg_p       fl5_mb     fl5_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl5_mk_n       fl5_mf     fl5_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl5_mk_p       fl5_mf     fl5_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl5_t2_n       fl5_ma     c2n        fl5_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_t2_p       fl5_ma     c2p        fl5_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_t3_n       fl5_sa     c2n        fl5_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_t3_p       fl5_sa     c2p        fl5_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_sg_n       r5         fl5_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl5_sg_p       r5         fl5_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl5_sk_n       fl5_sf     r5         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl5_sk_p       fl5_sf     r5         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl5_t4_n       fl5_sa     c2p        fl5_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl5_t4_p       fl5_sa     c2n        fl5_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_t1_n       fl6_ma     c2p        d6         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_t1_p       fl6_ma     c2n        d6         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_mg_n       fl6_mb     fl6_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl6_mg_p       fl6_mb     fl6_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl6_mk_n       fl6_mf     fl6_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl6_mk_p       fl6_mf     fl6_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl6_t2_n       fl6_ma     c2n        fl6_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_t2_p       fl6_ma     c2p        fl6_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_t3_n       fl6_sa     c2n        fl6_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_t3_p       fl6_sa     c2p        fl6_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_sg_n       r6         fl6_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl6_sg_p       r6         fl6_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl6_sk_n       fl6_sf     r6         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl6_sk_p       fl6_sf     r6         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl6_t4_n       fl6_sa     c2p        fl6_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl6_t4_p       fl6_sa     c2n        fl6_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_t1_n       fl7_ma     c2p        d7         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_t1_p       fl7_ma     c2n        d7         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_mg_n       fl7_mb     fl7_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfl7_mg_p       fl7_mb     fl7_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfl7_mk_n       fl7_mf     fl7_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl7_mk_p       fl7_mf     fl7_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl7_t2_n       fl7_ma     c2n        fl7_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_t2_p       fl7_ma     c2p        fl7_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_t3_n       fl7_sa     c2n        fl7_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_t3_p       fl7_sa     c2p        fl7_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_sg_n       r7         fl7_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfl7_sg_p       r7         fl7_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfl7_sk_n       fl7_sf     r7         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl7_sk_p       fl7_sf     r7         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfl7_t4_n       fl7_sa     c2p        fl7_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfl7_t4_p       fl7_sa     c2n        fl7_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node

* ----------------------------------------------------------------------------
* Mux trees
* ----------------------------------------------------------------------------
* Bits leave in the order of the four periods of ck400 and ck200 after the
* load (00, 01, 10, 11), so d0 and d1 sit in the low-low corner.

* Even tree, ck200 stage
xea0_n          esa        c2n        r2         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xea0_p          esa        c2p        r2         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xea1_n          esa        c2p        r6         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xea1_p          esa        c2n        r6         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xeia_n          esai       esa        vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores the level, one TG of load
xeia_p          esai       esa        vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the level, one TG of load
xeb0_n          esb        c2n        r0         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xeb0_p          esb        c2p        r0         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xeb1_n          esb        c2p        r4         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xeb1_p          esb        c2n        r4         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xeib_n          esbi       esb        vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores the level, one TG of load
xeib_p          esbi       esb        vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the level, one TG of load

* Even tree, ck400 stage
xec0_n          ex         c4n        esbi       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xec0_p          ex         c4p        esbi       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xec1_n          ex         c4p        esai       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xec1_p          ex         c4n        esai       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xeix_n          exi        ex         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores the level into the flop
xeix_p          exi        ex         vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the level into the flop

* Odd tree, ck200 stage
xoa0_n          osa        c2n        r3         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xoa0_p          osa        c2p        r3         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xoa1_n          osa        c2p        r7         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xoa1_p          osa        c2n        r7         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xoia_n          osai       osa        vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores the level, one TG of load
xoia_p          osai       osa        vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the level, one TG of load
xob0_n          osb        c2n        r1         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xob0_p          osb        c2p        r1         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xob1_n          osb        c2p        r5         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xob1_p          osb        c2n        r5         vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xoib_n          osbi       osb        vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores the level, one TG of load
xoib_p          osbi       osb        vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the level, one TG of load

* Odd tree, ck400 stage
xoc0_n          ox         c4n        osbi       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xoc0_p          ox         c4p        osbi       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xoc1_n          ox         c4p        osai       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG into one inverter
xoc1_p          ox         c4n        osai       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min TG into one inverter
xoix_n          oxi        ox         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ restores the level into the flop
xoix_p          oxi        ox         vdd        vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the level into the flop

* ----------------------------------------------------------------------------
* Retiming on ck800
* ----------------------------------------------------------------------------
* Both trees are captured on ck800 rising. de is then moved to ck800
* falling and do to the next ck800 rising, so each changes only while the
* mux downstream ignores it.

* Even bits
xfe1_t1_n       fe1_ma     c8n        exi        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_t1_p       fe1_ma     c8p        exi        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_mg_n       fe1_mb     fe1_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfe1_mg_p       fe1_mb     fe1_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfe1_mk_n       fe1_mf     fe1_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe1_mk_p       fe1_mf     fe1_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe1_t2_n       fe1_ma     c8p        fe1_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_t2_p       fe1_ma     c8n        fe1_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_t3_n       fe1_sa     c8p        fe1_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_t3_p       fe1_sa     c8n        fe1_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_sg_n       ec         fe1_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfe1_sg_p       ec         fe1_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfe1_sk_n       fe1_sf     ec         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe1_sk_p       fe1_sf     ec         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe1_t4_n       fe1_sa     c8n        fe1_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe1_t4_p       fe1_sa     c8p        fe1_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_t1_n       fe2_ma     c8p        ec         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_t1_p       fe2_ma     c8n        ec         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_mg_n       fe2_mb     fe2_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfe2_mg_p       fe2_mb     fe2_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfe2_mk_n       fe2_mf     fe2_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe2_mk_p       fe2_mf     fe2_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe2_t2_n       fe2_ma     c8n        fe2_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_t2_p       fe2_ma     c8p        fe2_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_t3_n       fe2_sa     c8n        fe2_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_t3_p       fe2_sa     c8p        fe2_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_sg_n       eo         fe2_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfe2_sg_p       eo         fe2_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfe2_sk_n       fe2_sf     eo         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe2_sk_p       fe2_sf     eo         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfe2_t4_n       fe2_sa     c8p        fe2_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfe2_t4_p       fe2_sa     c8n        fe2_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node

* Odd bits
xfo1_t1_n       fo1_ma     c8n        oxi        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_t1_p       fo1_ma     c8p        oxi        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_mg_n       fo1_mb     fo1_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfo1_mg_p       fo1_mb     fo1_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfo1_mk_n       fo1_mf     fo1_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo1_mk_p       fo1_mf     fo1_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo1_t2_n       fo1_ma     c8p        fo1_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_t2_p       fo1_ma     c8n        fo1_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_t3_n       fo1_sa     c8p        fo1_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_t3_p       fo1_sa     c8n        fo1_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_sg_n       oc         fo1_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfo1_sg_p       oc         fo1_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfo1_sk_n       fo1_sf     oc         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo1_sk_p       fo1_sf     oc         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo1_t4_n       fo1_sa     c8n        fo1_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo1_t4_p       fo1_sa     c8p        fo1_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_t1_n       fo2_ma     c8n        oc         vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_t1_p       fo2_ma     c8p        oc         vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_mg_n       fo2_mb     fo2_ma     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives slave TG only
xfo2_mg_p       fo2_mb     fo2_ma     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives slave TG only
xfo2_mk_n       fo2_mf     fo2_mb     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo2_mk_p       fo2_mf     fo2_mb     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo2_t2_n       fo2_ma     c8p        fo2_mf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_t2_p       fo2_ma     c8n        fo2_mf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_t3_n       fo2_sa     c8p        fo2_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_t3_p       fo2_sa     c8n        fo2_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_sg_n       oo         fo2_sa     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output stage
xfo2_sg_p       oo         fo2_sa     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
xfo2_sk_n       fo2_sf     oo         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo2_sk_p       fo2_sf     oo         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper, isolated by TG
xfo2_t4_n       fo2_sa     c8n        fo2_sf     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node
xfo2_t4_p       fo2_sa     c8p        fo2_sf     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min TG, light node

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* Each drives one mux2pdrv data input (12 um of gate) and its wire.
xde1_n          den        eo         vss        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ FO4 into the output stage
xde1_p          den        eo         vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ FO4 into the output stage
xde2_n          de         den        vss        vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 30 fF
xde2_p          de         den        vdd        vdd  sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ about 30 fF
xdo1_n          don        oo         vss        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ FO4 into the output stage
xdo1_p          don        oo         vdd        vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ FO4 into the output stage
xdo2_n          do         don        vss        vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 30 fF
xdo2_p          do         don        vdd        vdd  sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ about 30 fF

* ----------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* ----------------------------------------------------------------------------
cw_c8p      c8p      vss 5f
cw_c8n      c8n      vss 5f
cw_c4n      c4n      vss 4f
cw_c4p      c4p      vss 4f
cw_c2n      c2n      vss 10f
cw_c2p      c2p      vss 10f
cw_exi      exi      vss 3f
cw_oxi      oxi      vss 3f
cw_de       de       vss 4f
cw_do       do       vss 4f

.ends stelpa_ser8to2
