* ============================================================================
* stelpa_term.spice  60 ohm on-die termination to VDDQ
* ============================================================================

.subckt stelpa_term pad vddq

* Termination resistor
* res_high_po has the smallest corner spread of the kit's resistors (50.4 to
* 70.9 ohm against 60.0 at tt). It is drawn as 7 stripes of 5.73 um in
* parallel, modelled as one 40.11 um device whose head term (8.6 ohm) is part
* of the 60 ohm. The width holds the 18 mA of a low bit to 0.45 mA/um. The
* body plate is tied to vddq, the only supply of the cell.
xterm pad vddq vddq sky130_fd_pr__res_high_po w=40.11 l=6.114 $ 60.0 ohm at tt, 25 C

.ends stelpa_term
