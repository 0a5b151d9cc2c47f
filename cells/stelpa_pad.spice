* ============================================================================
* stelpa_pad.spice  DQ pad with ESD diodes
* ============================================================================

.subckt stelpa_pad pad vddq vss

* ESD diodes
* The kit's ESD variants carry a 1.1 ohm series head. The plain junction
* diode stops ngspice's transient ("timestep too small") whenever the pad
* sits at VDDQ with the diode at zero bias, as every idle-high POD pad does.
* Both are 2 um x 30 um stripes, about 75 fF (n+) and 64 fF (p+) at 1.26 V.
xesdn vss  pad  sky130_fd_pr__diode_pw2nd_05v5_esd area=60 perim=64
xesdp pad  vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=60 perim=64

* Pad metal and fill
* The MIM plate stands in for the pad metal and tops the total up to
* 210 fF at 1.26 V at tt (2 fF/um2 with the edge growth).
xpadcap pad vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* Wire loads, 0.1 fF/um
cw_pad  pad vss 5f

.ends stelpa_pad
