mirror_ratio: PG mirror and NG sink ratios of the drawn core MOS leaf
* ------------------------------------------------------------------------------
* mirror_ratio.sp   P2 to PJ and XMN to XMS current ratios
* ------------------------------------------------------------------------------
* P1 is tied as the diode of the mirror and fed 30 nA per unit. B, Y, X and N
* follow A, so every mirror output and every sink has the drain voltage of
* the diode and the ratios depend on the drawn units alone. X at the level of
* N leaves the conveyor without current.

XDUT  VDD  0    A    B    Y    X    N    PGA  A    NGA  NG   G3   G3   bor_coremos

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

* sinks held off below VSS, since at 0 V their leakage is 1 % of PJ at tt, then on
VNG   NG   0    -0.3

.control
op
let ip2 = -i(vmb)
let ipj = -i(vmn)
let ip3 = -i(vmy)
let p2_pj = ip2 / ipj
let pj_na = ipj * 1e9
print p2_pj pj_na

alter vng dc = 0.45
op
let imn = op1.ipj + i(vmn)
let ims = op1.ip3 + i(vmy)
let mn_ms = imn / ims
let ms_na = ims * 1e9
print mn_ms ms_na
.endc
.end
