rx_amp DC transfer, offset from threshold sensitivities, cal and idle
.include benches/common/tt.spice
.include cells/rx_amp.sp
.include cells/rx_bias.sp

.param vin=0.35 calon=0 enon=1

* SUPPLIES
Vamp vamp 0 {vdd}
Vbias vbias 0 {vdd}

* REFERENCE
Xbias vref nbias vbias 0 rx_bias

* INPUT AND CONTROLS
Vpad padsource 0 {vin}
Rpad padsource pad 45
Vcal calsource 0 {calon*vdd}
Rcal calsource cal 1k
Ven ensource 0 {enon*vdd}
Ren ensource en 1k

* AMPLIFIER
Xamp pad vref cal en outp outn vamp 0 rx_amp

* Source stepping alone for the operating point: with en low or cal high the idle
* switch devices carry no current, and Newton or gmin stepping can hit a singular matrix.
.options noopiter gminsteps=0

.control
set noaskquit
let half = @vamp[dc]/2
let top = 0
let variance = 0
let nominal = 0
let gain_low = 0

* TRANSFER
dc vpad 0 $&@vamp[dc] 2m
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let top = @vamp[dc] - 5m
meas dc diffhigh find diff at=$&top
meas dc difflow find diff at=5m
meas dc vrefdc find v(vref) at=$&half
let below = vrefdc - 10m
let above = vrefdc + 10m
meas dc diffbelow find diff at=$&below
meas dc diffabove find diff at=$&above
meas dc cm find common at=$&vrefdc
meas dc static find i(vamp) at=$&vrefdc
meas dc peak min i(vamp)
let amp_gain = (diffabove - diffbelow)/20m
let amp_swing_high_mv = diffhigh*1e3
let amp_swing_low_mv = difflow*1e3
let amp_common_mode_mv = cm*1e3
let amp_static_ua = -static*1e6
let amp_peak_ua = -peak*1e6
let bias_ua = -i(vbias)[0]*1e6
echo "amp_gain = $&amp_gain"
echo "amp_swing_high_mv = $&amp_swing_high_mv"
echo "amp_swing_low_mv = $&amp_swing_low_mv"
echo "amp_common_mode_mv = $&amp_common_mode_mv"
echo "amp_static_ua = $&amp_static_ua"
echo "amp_full_input_ua = $&amp_peak_ua"
echo "bias_ua = $&bias_ua"

* OFFSET
* Each device gets 1 mV of threshold in turn at the calibration point, and its
* output shift scaled to 25 mV/sqrt(nfin) adds in quadrature.
alterparam calon=1
reset
op
let nominal = v(outp) - v(outn)
let amp_cal_offset_mv = nominal*1e3
echo "amp_cal_offset_mv = $&amp_cal_offset_mv"

alter n.xamp.ndrvinn delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.ndrvinn[nfin]))^2
alter n.xamp.ndrvinn delvtrand = 0

alter n.xamp.ndrvinp delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.ndrvinp[nfin]))^2
alter n.xamp.ndrvinp delvtrand = 0

alter n.xamp.ndrvrefn delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.ndrvrefn[nfin]))^2
alter n.xamp.ndrvrefn delvtrand = 0

alter n.xamp.ndrvrefp delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.ndrvrefp[nfin]))^2
alter n.xamp.ndrvrefp delvtrand = 0

alter n.xamp.nloadnn delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.nloadnn[nfin]))^2
alter n.xamp.nloadnn delvtrand = 0

alter n.xamp.nloadnp delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.nloadnp[nfin]))^2
alter n.xamp.nloadnp delvtrand = 0

alter n.xamp.nloadpn delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.nloadpn[nfin]))^2
alter n.xamp.nloadpn delvtrand = 0

alter n.xamp.nloadpp delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.nloadpp[nfin]))^2
alter n.xamp.nloadpp delvtrand = 0

alter n.xamp.nfoot delvtrand = 1m
op
let variance = variance + ((v(outp) - v(outn) - nominal)/1m*25m/sqrt(@n.xamp.nfoot[nfin]))^2
alter n.xamp.nfoot delvtrand = 0

let amp_offset_sigma_mv = sqrt(variance)*1e3
echo "amp_offset_sigma_mv = $&amp_offset_sigma_mv"

* CAL WITH THE PAD AT A RAIL
alterparam vin=0
reset
op
let amp_cal_pad_low_mv = (v(outp) - v(outn) - nominal)*1e3
echo "amp_cal_pad_error_mv = $&amp_cal_pad_low_mv"

* IDLE
alterparam calon=0
alterparam enon=0
reset
op
let amp_idle_ua = -i(vamp)*1e6
echo "amp_idle_ua = $&amp_idle_ua"
.endc
.end
