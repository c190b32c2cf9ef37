* loop: core, PTAT extraction and leg conveyor loop gains by current and voltage injection
* ------------------------------------------------------------------------------
* loop.sp           core, extraction and conveyor loop phase margins
* ------------------------------------------------------------------------------
* The macro is built from its leaves so that each amplifier output can be
* opened from its gate line.

.param vinj1=0 iinj1=0 vinj2=0 iinj2=0 vinj3=0 iinj3=0

* supply and trim code 16
VDD  VDD  0    {vdd}
RT4  T4   VDD  10k
RT3  T3   0    10k
RT2  T2   0    10k
RT1  T1   0    10k
RT0  T0   0    10k

* macro, from its leaves
XNPN  A QB 0 bor_npn
XRES  A B QB Y HB X 0 bor_res
XMOS  VDD 0 A B Y X N RS PGA PG NGA NG G3A G3 bor_coremos
XTRIM VDD 0 T4 T3 T2 T1 T0 HA HB bor_trim
XHYST HA HB RST VDD bor_hyst
XKEEP VDD 0 HOLD NRST PG NG bor_keeper
XBUF  VDD 0 N RS PG HOLD NRST RST bor_buffer
CL    NRST 0 1p

* A running core has the start-up kick off, so the detector is given its
* released state as the first guess.
.nodeset v(xmos.d)=0 v(xmos.di)={vdd} v(xmos.dk)=0

* injection at each amplifier output
VI1 PGA PG  dc 0 ac {vinj1}
II1 0   PG  dc 0 ac {iinj1}
VI2 NGA NG  dc 0 ac {vinj2}
II2 0   NG  dc 0 ac {iinj2}
VI3 G3A G3  dc 0 ac {vinj3}
II3 0   G3  dc 0 ac {iinj3}

.control
* core loop, voltage then current injection
alterparam vinj1=1
reset
ac dec 20 1 100meg
wrdata loop_core_v.txt v(pg) i(vi1)
alterparam vinj1=0
alterparam iinj1=1
reset
ac dec 20 1 100meg
wrdata loop_core_i.txt v(pg) i(vi1)
alterparam iinj1=0

* extraction loop
alterparam vinj2=1
reset
ac dec 20 1 100meg
wrdata loop_extraction_v.txt v(ng) i(vi2)
alterparam vinj2=0
alterparam iinj2=1
reset
ac dec 20 1 100meg
wrdata loop_extraction_i.txt v(ng) i(vi2)
alterparam iinj2=0

* conveyor loop
alterparam vinj3=1
reset
ac dec 20 1 100meg
wrdata loop_conveyor_v.txt v(g3) i(vi3)
alterparam vinj3=0
alterparam iinj3=1
reset
ac dec 20 1 100meg
wrdata loop_conveyor_i.txt v(g3) i(vi3)

* operating point that the loops were taken at
op
print v(a) v(b) v(y) v(x) v(ng) v(pg) v(g3) v(xmos.d)
.endc
.end
