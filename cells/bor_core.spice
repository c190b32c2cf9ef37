* ------------------------------------------------------------------------------
* bor_core.spice     Banba core with the in-core decision node
* ------------------------------------------------------------------------------
* The leg from VDD to X is about 680 kohm at code 16. At tt and 27 C the leg
* carries about 0.7 uA at the falling trip, so one kohm moves the trip by
* about 0.7 mV.

.subckt bor_core VDD VSS HB N RS PG NG

* amplifier outputs join their gate lines here; the loop bench opens them
XNPN A QB VSS bor_npn
XRES A B QB Y HB X VSS bor_res
XMOS VDD VSS A B Y X N RS PG PG NG NG G3 G3 bor_coremos
.ends bor_core
