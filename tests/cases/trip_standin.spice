* ------------------------------------------------------------------------------
* trip_standin.spice  behavioural macro with known trips
* ------------------------------------------------------------------------------
* N crosses 0.5 V at
*   VDD = fall + step * (code - 16) + bend * (code - 16)^2 + hyst * s
* with s = RST / VDD, 1 in reset. N has a slope of gain * (1 + skew * s).
* polarity = -1 inverts NRST. spread sets how far N moves across A's swing.

.subckt artbrownout VDD VSS T4 T3 T2 T1 T0 NRST
BCODE  CODE  VSS  V = (16 * V(T4) + 8 * V(T3) + 4 * V(T2) + 2 * V(T1) + V(T0)) / V(VDD) - 16
BS     S     VSS  V = V(RST) / V(VDD)
BN     N     VSS  V = min(max(0.5 + {gain} * (1 + {skew} * V(S)) * (V(VDD) - {fall} - {step} * V(CODE)
+                     - {bend} * V(CODE) * V(CODE) - {hyst} * V(S)), 0), 1)
XBUF   VDD   VSS  N RST  standin_buffer
BNRST  NRST  VSS  V = V(VDD) * (0.5 + {polarity} * (0.5 - V(RST) / V(VDD)))
.ends artbrownout

* A, the restorer output, crosses VDD/2 where N crosses 0.5 V, from 1 Mohm. B is driven
* through 100 kohm high while N is above 0.5 V plus gain * slip, so the free
* trips sit slip volts of VDD above the held ones, and RST is the inverse of B. RST feeds
* back into N, so B regenerates like the Schmitt output of the macro, and a
* bench hold on B wins.
.subckt standin_buffer VDD VSS N RST
RA     A     VSS  1meg
BA     VSS   A    I = V(VDD) * 0.5 * (1 - tanh((V(N) - 0.5) / {spread})) / 1meg
BB     VSS   B    I = 1e-5 * (V(VDD) * 0.5 * (1 + tanh((V(N) - 0.5 - {gain} * {slip}) / 1e-4)) - V(B))
BRST   RST   VSS  V = V(VDD) * 0.5 * (1 + tanh((0.5 * V(VDD) - V(B)) / {width}))
.ends standin_buffer
