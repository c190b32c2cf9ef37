* ------------------------------------------------------------------------------
* trip_standin.spice  behavioural macro with known trips
* ------------------------------------------------------------------------------
* N crosses 0.5 V, where the buffer flips, at
*   VDD = fall + step * (code - 16) + bend * (code - 16)^2 + hyst * s
* with s = 1 in reset (RST high) and 0 when released. The slope of N is
* gain * (1 + skew * s). RST is driven through 1 kohm, so a bench hold wins.
* polarity = -1 inverts NRST.

.subckt artbrownout VDD VSS T4 T3 T2 T1 T0 NRST
BCODE  CODE  VSS  V = (16 * V(T4) + 8 * V(T3) + 4 * V(T2) + 2 * V(T1) + V(T0)) / V(VDD) - 16
BS     S     VSS  V = V(RST) / V(VDD)
BN     N     VSS  V = min(max(0.5 + {gain} * (1 + {skew} * V(S)) * (V(VDD) - {fall} - {step} * V(CODE)
+                     - {bend} * V(CODE) * V(CODE) - {hyst} * V(S)), 0), 1)
BB     B     VSS  V = V(VDD) * 0.5 * (1 + tanh((V(N) - 0.5) / 0.001))
BRST   RSTD  VSS  V = V(VDD) - V(B)
RRST   RSTD  RST  1k
BNRST  NRST  VSS  V = V(VDD) * (0.5 + {polarity} * (0.5 - V(RST) / V(VDD)))
.ends artbrownout
