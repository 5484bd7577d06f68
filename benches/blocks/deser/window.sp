rx_deser capture path: sampling instant against the fixed clock, by bisection
.include benches/common/tt.spice
.include cells/rx_deser.sp

* SUPPLY AND SELECT
Vdd vdd 0 {vdd}
Vselect w0 0 {vdd}
Vselectb w0b 0 0
Voff woff 0 0
Voffb woffb 0 {vdd}

* CLOCK AND DATA SOURCES
* The clock crosses vdd/2 at 300 ps and 550 ps; the data edge moves around 550 ps.
Vclock clock_source 0 pulse(0 {vdd} 294p 12p 12p 113p 250p)
Rclock clock_source f {50*rfactor}
Vdata data_source 0 pulse(0 {vdd} 542.5p 15p 15p 2n 4n)
Rdata data_source d {200*rfactor}

* LIGHT CAPTURE PHASE, ONE FIN PAIR AND TWO FLOPS
* Only the measured flop of each phase takes the data; the others load the clock pair.
Xinlight d dn vdd 0 deser_window_inverter
Xmuxlight dn dn dn dn w0 woff woff woff w0b woffb woffb woffb stream vdd 0 rx_deser_mux4
Xclocklight f c cb vdd 0 rx_deser_clock fins=1
Xflop stream c cb q vdd 0 rx_deser_flop
Xtwin woff c cb qtwin vdd 0 rx_deser_flop
Xnext q c cb qnext vdd 0 rx_deser_flop

* HEAVY CAPTURE PHASE, THREE FIN PAIR AND NINE FLOPS
Xclockheavy f ch chb vdd 0 rx_deser_clock fins=3
Xmuxheavy dn dn dn dn w0 woff woff woff w0b woffb woffb woffb streamheavy vdd 0 rx_deser_mux4
Xheavy streamheavy ch chb qheavy vdd 0 rx_deser_flop
Xh1 woff ch chb qh1 vdd 0 rx_deser_flop
Xh2 woff ch chb qh2 vdd 0 rx_deser_flop
Xh3 woff ch chb qh3 vdd 0 rx_deser_flop
Xh4 woff ch chb qh4 vdd 0 rx_deser_flop
Xh5 woff ch chb qh5 vdd 0 rx_deser_flop
Xh6 woff ch chb qh6 vdd 0 rx_deser_flop
Xh7 woff ch chb qh7 vdd 0 rx_deser_flop
Xh8 woff ch chb qh8 vdd 0 rx_deser_flop

* INPUT INVERTER AS IN THE CELL, WITH THE OTHER TWO SELECTS' DIFFUSION
.subckt deser_window_inverter in out vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nn out in vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Cout out vss {0.2f*cfactor}
.ends deser_window_inverter

.tran 1p 800p
.options maxstep=1p

.control
let vv = @vdd[dc]
let half = vv/2
* Cases: light rise, light fall, heavy rise, heavy fall. Bisection on the data crossing against the clock crossing at 550 ps
let case = 0
while case < 4
  let rising = (case eq 0) | (case eq 2)
  let early = -60e-12
  let late = 30e-12
  let step = 0
  while step < 7
    let offset = (early + late)/2
    let start = 550e-12 + offset - 7.5e-12
    if rising
      alter @vdata[pulse] = [ 0 $&vv $&start 15e-12 15e-12 2e-9 4e-9 ]
    else
      alter @vdata[pulse] = [ $&vv 0 $&start 15e-12 15e-12 2e-9 4e-9 ]
    end
    run
    if case < 2
      meas tran level find v(q) at=750p
    else
      meas tran level find v(qheavy) at=750p
    end
    set captured = $&level
    setplot const
    let captured_new = ($captured gt half) eq rising
    if captured_new
      let early = offset
    else
      let late = offset
    end
    let step = step + 1
  end
  let instant_ps = (early + late)/2/1e-12
  if case eq 0
    echo "deser_window_light_rise_ps = $&instant_ps"
  end
  if case eq 1
    echo "deser_window_light_fall_ps = $&instant_ps"
  end
  if case eq 2
    echo "deser_window_heavy_rise_ps = $&instant_ps"
  end
  if case eq 3
    echo "deser_window_heavy_fall_ps = $&instant_ps"
  end
  let case = case + 1
end
.endc
.end
