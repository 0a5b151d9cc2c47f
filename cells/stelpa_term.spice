* ============================================================================
* stelpa_term.spice  60 ohm on-die termination to VDDQ
* ============================================================================

.subckt stelpa_term pad vddq

* Termination resistor
* Generic poly at 48.2 ohm/sq with a 0.056 um width loss and no head term,
* so 14.89/11.94 squares give 60.0 ohm at 25 C. Width 12 um keeps the
* 18 mA of a low bit at about 1.5 mA/um.
xterm pad vddq sky130_fd_pr__res_generic_po w=12 l=14.89

.ends stelpa_term
