* ------------------------------------------------------------------------------
* bor_trim.spice    binary trim segments and hysteresis segment
* ------------------------------------------------------------------------------

.subckt bor_trim VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HA HB

* ------------------------------------------------------------------------------
* Trim segments
* ------------------------------------------------------------------------------
* segment k is 2^k units of 2u x 13.61u, about 9.8 kohm each at tt
* The LSB segment sits at the VDD end, so the gate leakage of its wide switch
* does not flow through the other segments and bend the steps.

* segment 0
XSEG0_1   VDD   T1    VSS rhigh w=2u l=13.61u b=0

* segment 1
XSEG1_1   T1    S1_1  VSS rhigh w=2u l=13.61u b=0
XSEG1_2   S1_1  T2    VSS rhigh w=2u l=13.61u b=0

* segment 2
XSEG2_1   T2    S2_1  VSS rhigh w=2u l=13.61u b=0
XSEG2_2   S2_1  S2_2  VSS rhigh w=2u l=13.61u b=0
XSEG2_3   S2_2  S2_3  VSS rhigh w=2u l=13.61u b=0
XSEG2_4   S2_3  T3    VSS rhigh w=2u l=13.61u b=0

* segment 3
XSEG3_1   T3    S3_1  VSS rhigh w=2u l=13.61u b=0
XSEG3_2   S3_1  S3_2  VSS rhigh w=2u l=13.61u b=0
XSEG3_3   S3_2  S3_3  VSS rhigh w=2u l=13.61u b=0
XSEG3_4   S3_3  S3_4  VSS rhigh w=2u l=13.61u b=0
XSEG3_5   S3_4  S3_5  VSS rhigh w=2u l=13.61u b=0
XSEG3_6   S3_5  S3_6  VSS rhigh w=2u l=13.61u b=0
XSEG3_7   S3_6  S3_7  VSS rhigh w=2u l=13.61u b=0
XSEG3_8   S3_7  T4    VSS rhigh w=2u l=13.61u b=0

* segment 4
XSEG4_1   T4    S4_1  VSS rhigh w=2u l=13.61u b=0
XSEG4_2   S4_1  S4_2  VSS rhigh w=2u l=13.61u b=0
XSEG4_3   S4_2  S4_3  VSS rhigh w=2u l=13.61u b=0
XSEG4_4   S4_3  S4_4  VSS rhigh w=2u l=13.61u b=0
XSEG4_5   S4_4  S4_5  VSS rhigh w=2u l=13.61u b=0
XSEG4_6   S4_5  S4_6  VSS rhigh w=2u l=13.61u b=0
XSEG4_7   S4_6  S4_7  VSS rhigh w=2u l=13.61u b=0
XSEG4_8   S4_7  S4_8  VSS rhigh w=2u l=13.61u b=0
XSEG4_9   S4_8  S4_9  VSS rhigh w=2u l=13.61u b=0
XSEG4_10  S4_9  S4_10 VSS rhigh w=2u l=13.61u b=0
XSEG4_11  S4_10 S4_11 VSS rhigh w=2u l=13.61u b=0
XSEG4_12  S4_11 S4_12 VSS rhigh w=2u l=13.61u b=0
XSEG4_13  S4_12 S4_13 VSS rhigh w=2u l=13.61u b=0
XSEG4_14  S4_13 S4_14 VSS rhigh w=2u l=13.61u b=0
XSEG4_15  S4_14 S4_15 VSS rhigh w=2u l=13.61u b=0
XSEG4_16  S4_15 HA    VSS rhigh w=2u l=13.61u b=0

* ------------------------------------------------------------------------------
* Bypass switches
* ------------------------------------------------------------------------------
* switch k has 2^(4-k) fingers of 10u, so its on-resistance scales with its
* segment and the step stays (segment - switch) at every code; LSB switch
* about 16 ohm at tt, 0.2 % of its segment

XSW0   T1   TRIM0 VDD  VDD sg13_lv_pmos w=160u l=0.13u ng=16 as=39.6p ad=38.4p ps=187.9u pd=167.7u
XSW1   T2   TRIM1 T1   VDD sg13_lv_pmos w=80u l=0.13u ng=8  as=20.4p ad=19.2p ps=104.1u pd=83.84u
XSW2   T3   TRIM2 T2   VDD sg13_lv_pmos w=40u l=0.13u ng=4  as=10.8p ad=9.6p ps=62.16u pd=41.92u
XSW3   T4   TRIM3 T3   VDD sg13_lv_pmos w=20u l=0.13u ng=2  as=6p ad=4.8p ps=41.2u pd=20.96u
XSW4   HA   TRIM4 T4   VDD sg13_lv_pmos w=10u l=0.13u ng=1  as=3p ad=3p ps=20.6u pd=20.6u

* ------------------------------------------------------------------------------
* Hysteresis segment
* ------------------------------------------------------------------------------
* in the leg only while NRST is low, about 5 % of the leg at code 16

XHSEG1   HA    H1    VSS rhigh w=2u l=14u b=0
XHSEG2   H1    H2    VSS rhigh w=2u l=14u b=0
XHSEG3   H2    H3    VSS rhigh w=2u l=14u b=0
XHSEG4   H3    H4    VSS rhigh w=2u l=14u b=0
XHSEG5   H4    H5    VSS rhigh w=2u l=14u b=0
XHSEG6   H5    HB    VSS rhigh w=2u l=14u b=0

.ends bor_trim
