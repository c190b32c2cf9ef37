* ------------------------------------------------------------------------------
* bor_hyst.spice    hysteresis switch across the leg segment
* ------------------------------------------------------------------------------

.subckt bor_hyst HA HB RST VDD
* on while NRST is high, so the segment drops out of the leg
* about 0.4 kohm at ss -40 C, under 0.1 % of the leg
XM1    HB   RST   HA   VDD sg13_lv_pmos w=8u l=0.13u ng=2  as=2.4p ad=1.92p ps=17.2u pd=8.96u

* wire load
CRST   RST  VDD 2f
.ends bor_hyst
