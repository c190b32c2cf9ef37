mirror_ratio: sink and leg copy ratios of the drawn core MOS leaf
* ------------------------------------------------------------------------------
* mirror_ratio.sp   XMN to XMS and PN to XMC current ratios
* ------------------------------------------------------------------------------
* P1 is tied as the diode of the mirror and fed 30 nA per unit. B, Y, X and N
* follow A, so every copy pair runs at the drain voltage of the diode and the
* ratios depend on the drawn units alone.

XDUT  VDD  0    A    B    Y    X    N    RS   PGA  A    NGA  NG   G3   G3   bor_coremos

VSUP  VDD  0    {vdd}
IREF  A    0    240n

* outputs held at the diode's voltage
EB    BS   0    A    0    1
VMB   BS   B    0
EY    YS   0    A    0    1
VMY   YS   Y    0
EX    XS   0    A    0    1
VMX   XS   X    0
EN    NS   0    A    0    1
VMN   NS   N    0

* Each copy is taken as the difference of two operating points, one with its
* gate held below VSS, so that P3's current and the other copy cancel.
VNG   NG   0    0.45
VG3   G3   0    -0.3

.control

* sinks on, leg off
op
let in_sink = i(vmn)
let iy_sink = i(vmy)

* sinks off
alter vng dc = -0.3
op
let iy_open = i(vmy)
let ims = op1.iy_sink - iy_open
let imn = op1.in_sink
let mn_ms = imn / ims
let ms_na = ims * 1e9

* sinks on for the cascode bias of PN, leg on at about 0.5 uA at tt
alter vng dc = 0.45
alter vg3 dc = 0.33
op
let ipn = op1.in_sink - i(vmn)
let imc = i(vmx)
let pn_mc = ipn / imc
let mc_na = imc * 1e9
let mn_ms = op2.mn_ms
let ms_na = op2.ms_na

print mn_ms ms_na pn_mc mc_na
.endc
.end
