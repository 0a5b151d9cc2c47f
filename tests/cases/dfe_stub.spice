* ============================================================================
* dfe_stub.spice  Ideal slicer pair, tap DAC and kit cells for the DFE bench
* ============================================================================

* ----------------------------------------------------------------------------
* Kit cells
* ----------------------------------------------------------------------------

* The clock buffers keep a delay so that the first cke edge lands after
* 0.5 ns, as with the kit cells.
.subckt sky130_fd_sc_hd__buf_4 a vgnd vnb vpb vpwr x
ex xi vgnd a vgnd 1
rx xi x 1k
cx x vgnd 0.1p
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

* taph - tapl carries the code as a fraction of full scale, 0 to 1 V.
.subckt stelpa_tapdac t0 t1 t2 t3 t4 taph tapl vdd vddq vss
btaph taph vss v = 1 + (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4)) / (31 * v(vdd))
btapl tapl vss v = 1
.ends stelpa_tapdac

* ----------------------------------------------------------------------------
* Slicer pair
* ----------------------------------------------------------------------------

* A slicer's threshold is a1 + b1 * code after a 1 from the other slicer and
* a0 + b0 * code after a 0 (ea for even, oa for odd), with code 0 to 1.
.subckt stelpa_slicer_pair din vref cke cko taph tapl de do vdd vddq vss
btap tap vss v = v(taph) - v(tapl)
bce ce vss v = 1.8 * u(v(din) - v(vref) - ({ea1} + {eb1} * v(tap)) * v(o_q) / 1.8 - ({ea0} + {eb0} * v(tap)) * (1 - v(o_q) / 1.8))
bco co vss v = 1.8 * u(v(din) - v(vref) - ({oa1} + {ob1} * v(tap)) * v(e_q) / 1.8 - ({oa0} + {ob0} * v(tap)) * (1 - v(e_q) / 1.8))

aine [ce cke] [dce dcke] tocode
aino [co cko] [dco dcko] tocode
affe dce dcke NULL NULL dqe dqbe latch
affo dco dcko NULL NULL dqo dqbo latch
aoute [dqe dqbe dqo dqbo] [e_q e_qb o_q o_qb] tovolt

* StrongARM outputs fall 60 to 100 ps after the clock, on the side of the
* decision, and return high in reset.
rcke cke cked 1k
ccke cked vss 0.1p
rcko cko cked_o 1k
ccko cked_o vss 0.1p
be_outm e_outm vss v = 1.8 - 1.8 * u(v(cked) - 0.9) * u(v(e_q) - 0.9)
be_outp e_outp vss v = 1.8 - 1.8 * u(v(cked) - 0.9) * u(v(e_qb) - 0.9)
bo_outm o_outm vss v = 1.8 - 1.8 * u(v(cked_o) - 0.9) * u(v(o_q) - 0.9)
bo_outp o_outp vss v = 1.8 - 1.8 * u(v(cked_o) - 0.9) * u(v(o_qb) - 0.9)

ede de vss e_q vss 1
edo do vss o_q vss 1

.model tocode adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model latch  d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model tovolt dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)
.ends stelpa_slicer_pair
