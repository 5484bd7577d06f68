slicer resolve time and decision delay, driven by a CMOS clock buffer
.include benches/common/tt.spice
.include cells/slicer.sp

.param vdiff=20m
.param period=250p

* SUPPLIES
* The slicer has its own supply so that its current is measured alone.
Vdd vdd 0 {vdd}
Vslicer vslicer 0 {vdd}

* CLOCK
* Two inverters stand in for the c2c output stage and give the clock a CMOS edge.
Vckin ckin 0 pulse(0 {vdd} 0 19p 19p {period/2-19p} {period})
Rckin ckin ckpre 100
Nbufan ckbar ckpre 0 0 nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nbufap ckbar ckpre vdd vdd pmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07
Nbufbn ck ckbar 0 0 nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06
Nbufbp ck ckbar vdd vdd pmos_lvt l=21n nfin=12 aseo=1.428e-14 adeo=1.428e-14 pseo=1.704e-06 pdeo=1.704e-06
Cckbar ckbar 0 {0.15f*cfactor}
Cck ck 0 {0.15f*cfactor}

* INPUT
* The input sign flips every cycle while ck is low, so q toggles on every decision.
Vsign sign 0 pulse(-1 1 {period*0.6} 10p 10p {period-10p} {2*period})
Binp inpsource 0 V = {vdd/2} + v(sign)*{vdiff/2}
Binn innsource 0 V = {vdd/2} - v(sign)*{vdiff/2}
Rinp inpsource inp 150
Rinn innsource inn 150
Cinp inp 0 {10f*cfactor}
Cinn inn 0 {10f*cfactor}

* TRIM AT ZERO
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 vslicer trim4 1k

* SLICER
* A zero-volt probe measures the charge into the slicer's clock pin.
Vckprobe ck ckslicer 0
Xslicer inp inn ckslicer trim0 trim1 trim2 trim3 trim4 q qb vslicer 0 slicer

* LOAD
* Two-fin inverters stand in for the rx_deser capture latch.
Nloadqn qload q 0 0 nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nloadqp qload q vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nloadqbn qbload qb 0 0 nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nloadqbp qbload qb vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Cqload qload 0 {0.15f*cfactor}
Cqbload qbload 0 {0.15f*cfactor}

* Source stepping alone for the operating point: Newton and gmin stepping hit a singular matrix
* on the slicer's trim varactors, whose drain and source are one net.
.options method=gear noopiter gminsteps=0
.control
set noaskquit
let half = @vdd[dc]/2
let rise_start = 0
let rise_stop = 0
let worst = 0
let failed = 0
let worst20 = 0
let worst200 = 0
let tck = 0
let tq = 0

* SMALL INPUT
tran 0.5p 2.1n 0 0.5p
let cycle = 3
while cycle <= 8
  meas tran tck when v(ck)=$&half rise=$&cycle
  let tq = -1
  meas tran tq when v(q)=$&half cross=1 td=$&tck
  if tq < tck
    let failed = failed + 1
  else
    if tq - tck > worst20
      let worst20 = tq - tck
    end
  end
  let cycle = cycle + 1
end
meas tran slicer_charge integ i(vslicer) from=1n to=2n
meas tran clock_rise when v(ck)=$&half rise=5
let rise_start = clock_rise - 40p
let rise_stop = clock_rise + 60p
meas tran clock_charge integ i(vckprobe) from=$&rise_start to=$&rise_stop
let clock_ff = clock_charge/@vdd[dc]*1e15
echo "clock_input_ff = $&clock_ff"
let energy_fj = -slicer_charge*@vslicer[dc]/4*1e15
let resolve_ps = worst20*1e12
echo "resolve_ps = $&resolve_ps"
echo "slicer_energy_fj = $&energy_fj"

* LARGE INPUT
alterparam vdiff=200m
reset
tran 0.5p 2.1n 0 0.5p
let cycle = 3
while cycle <= 8
  meas tran tck when v(ck)=$&half rise=$&cycle
  let tq = -1
  meas tran tq when v(q)=$&half cross=1 td=$&tck
  if tq < tck
    let failed = failed + 1
  else
    if tq - tck > worst200
      let worst200 = tq - tck
    end
  end
  let cycle = cycle + 1
end


let large_ps = worst200*1e12
echo "decision_large_ps = $&large_ps"
echo "missed_decisions = $&failed"
.endc
.end
