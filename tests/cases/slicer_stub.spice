* ============================================================================
* slicer_stub.spice  Ideal slicer pair and kit cells for the slicer bench
* ============================================================================

* ----------------------------------------------------------------------------
* Kit cells
* ----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__buf_4 a vgnd vnb vpb vpwr x
ex x vgnd a vgnd 1
.ends sky130_fd_sc_hd__buf_4

.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x
ex x vgnd a vgnd 1
.ends sky130_fd_sc_hd__buf_1

.subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y
ry y vgnd 1meg
.ends sky130_fd_sc_hd__inv_2

.subckt sky130_fd_sc_hd__inv_4 a vgnd vnb vpb vpwr y
ry y vgnd 1meg
.ends sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Tap DAC
* ----------------------------------------------------------------------------

.subckt stelpa_tapdac t0 t1 t2 t3 t4 taph tapl vdd vddq vss
rtaph taph vss 1meg
rtapl tapl vss 1meg
.ends stelpa_tapdac

* ----------------------------------------------------------------------------
* Slicer pair
* ----------------------------------------------------------------------------

* Each threshold is the0 or the1 (tho0 or tho1) after a 0 or a 1 from the
* other slicer, moved by hyst up after an own 1 and down after an own 0.
.subckt stelpa_slicer_pair din vref cke cko taph tapl de do vdd vddq vss
bce ce vss v = 1.8 * u(v(din) - v(vref) - {the0} - ({the1} - {the0}) * v(qo) / 1.8 - {hyst} * (2 * v(qe) / 1.8 - 1))
bco co vss v = 1.8 * u(v(din) - v(vref) - {tho0} - ({tho1} - {tho0}) * v(qe) / 1.8 - {hyst} * (2 * v(qo) / 1.8 - 1))

aine [ce cke] [dce dcke] tocode
aino [co cko] [dco dcko] tocode
affe dce dcke NULL NULL dqe dqbe latch
affo dco dcko NULL NULL dqo dqbo latch
aoute [dqe dqo] [qe qo] tovolt

ede de vss qe vss 1
edo do vss qo vss 1

.model tocode adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model latch  d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model tovolt dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)
.ends stelpa_slicer_pair
