* ------------------------------------------------------------------------------
* bor_buffer.spice   level restorer, Schmitt input and NRST drivers
* ------------------------------------------------------------------------------

.subckt bor_buffer VDD VSS N RS PG HOLD NRST RST

* ------------------------------------------------------------------------------
* Level restorer on N
* ------------------------------------------------------------------------------
* The input's source sits on RS, a replica of the sink drain under N, so the
* threshold stays above the level where the sink cascode leaves saturation.
XLD_1  A     PG    VDD   VDD sg13_lv_pmos w=1u    l=20u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XIN    A     N     RS    VSS sg13_lv_nmos w=2u    l=1u   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* holds A high in reset with no core bias, so the chain rests in reset; a
* long stack keeps it to a few nA against the input's reference sink
XPU_1  A     NRST  pu_1  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_2  pu_1  NRST  pu_2  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_3  pu_2  NRST  pu_3  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_4  pu_3  NRST  pu_4  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_5  pu_4  NRST  pu_5  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_6  pu_5  NRST  pu_6  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_7  pu_6  NRST  pu_7  VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU_8  pu_7  NRST  VDD   VDD sg13_lv_pmos w=0.15u l=50u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gate capacitor to VDD, drags A up with a fast supply ramp
XCA    VDD   A     VDD   VDD sg13_lv_pmos w=1u    l=1u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Clamp on N's released level, a PMOS VSG above RS, about 0.2 V over the
* threshold so that a step has little swing to discharge. A wider clamp
* conducts at the trip and costs node gain.
XNC    VSS   RS    N     VDD sg13_lv_pmos w=1u    l=2u   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Schmitt inverter
* ------------------------------------------------------------------------------
XSP1   SP    A     VDD   VDD sg13_lv_pmos w=0.5u  l=1u   as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XSP2   B     A     SP    VDD sg13_lv_pmos w=0.5u  l=1u   as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XSP3   SP    B     VSS   VDD sg13_lv_pmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XSN1   SN    A     VSS   VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XSN2   B     A     SN    VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u
XSN3   SN    B     VDD   VSS sg13_lv_nmos w=0.3u  l=1u   as=0.1p   ad=0.1p   ps=1.28u pd=1.28u

* Hold from the keeper forces the Schmitt output to reset. Holding B rather
* than N leaves N at its own level, because yanking N to VSS drives the PTAT
* sink into triode and its channel charge kicks NG when N is let go.
XHB    B     HOLD  VSS   VSS sg13_lv_nmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
XDP1   RST   B     VDD   VDD sg13_lv_pmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XDN1   RST   B     VSS   VSS sg13_lv_nmos w=0.5u  l=0.5u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* kept small so that the keeper's backup pull-down wins at low supply
XDP2   NRST  RST   VDD   VDD sg13_lv_pmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XDN2   NRST  RST   VSS   VSS sg13_lv_nmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
CWA    A     VSS   2f
CWB    B     VSS   2f
CWRST  RST   VSS   5f
CWNRST NRST  VSS   10f

.ends bor_buffer
