* ------------------------------------------------------------------------------
* artbrownout.spice  brown-out and power-on reset macro, top level
* ------------------------------------------------------------------------------

.subckt artbrownout VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NRST
XTRIM VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HA HB bor_trim
XHYST HA HB RST VDD bor_hyst
XCORE VDD VSS HB N RS PG NG bor_core
XKEEP VDD VSS HOLD NRST PG NG bor_keeper
XBUF VDD VSS N RS PG HOLD NRST RST bor_buffer
.ends artbrownout
