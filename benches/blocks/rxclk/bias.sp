rxclk block bench: rx_bias operating point and a CML pair under its nbias
* run.sh rewrites the corner include

.include benches/common/tt.spice
.include cells/rx_bias.sp

Vsupply vdd 0 {vdd}
Xbias vref nbias vdd 0 rx_bias

* TEST PAIR
* A 16-fin tail with its 30k/16 load, fully switched, as a CML block sees nbias
Rload vdd out {1.875k*rfactor}
Npair out vdd common 0 nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06
Ntail common nbias 0 0 nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06

* UNIT FIN
* One fin of tail at vds = 0.3 V
Vunit unitdrain 0 0.3
Nunit unitdrain nbias 0 0 nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07

.csparam vdd={vdd}
.csparam rfactor={rfactor}

.control
op
let vref_error_mv = 1e3*(v(vref)-vdd/2)
let nbias_v = v(nbias)
let pair_swing_v = vdd-v(out)
let unit_current_ua = -1e6*i(vunit)
let unit_current_times_rfactor_ua = unit_current_ua*rfactor
let bias_supply_ua = -1e6*i(vsupply) - 1e6*(vdd-v(out))/(1875*rfactor)
print vref_error_mv nbias_v pair_swing_v unit_current_ua unit_current_times_rfactor_ua bias_supply_ua
.endc
.end
