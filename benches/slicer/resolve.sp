slicer resolve time for 20 mV over rx_amp's output common-mode range

.param vdiff=20m
.param common=0.37
.param period=250p

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* Two inverters stand in for the c2c output stage and give the clock a CMOS edge.
* The clock rises at 20 ps and every 250 ps after.
Vclock clocksource 0 pulse(0 {vdd} 20p 19p 19p 106p {period})
Rclock clocksource clockpre 100
Nbufan clockbar clockpre 0 0 nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nbufap clockbar clockpre vdd vdd pmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07
Nbufbn ck clockbar 0 0 nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06
Nbufbp ck clockbar vdd vdd pmos_lvt l=21n nfin=12 aseo=1.428e-14 adeo=1.428e-14 pseo=1.704e-06 pdeo=1.704e-06
Cclockbar clockbar 0 {0.15f*cfactor}
Cck ck 0 {0.15f*cfactor}

* INPUT
* The sign flips 55 ps after each falling clock edge, so decision n sees a negative
* input for odd n and a positive one for even n, and q must toggle every cycle.
Vinp inpsource 0 pulse({common-vdiff/2} {common+vdiff/2} 200p 10p 10p {period-10p} {2*period})
Vinn innsource 0 pulse({common+vdiff/2} {common-vdiff/2} 200p 10p 10p {period-10p} {2*period})
Rinp inpsource inp 150
Rinn innsource inn 150
Cinp inp 0 {10f*cfactor}
Cinn inn 0 {10f*cfactor}

* TRIM AT THE CENTRE CODE
Rtrimlow trimlow 0 1k
Rtrimhigh vdd trimhigh 1k

* SLICER
Xslicer inp inn ck trimlow trimlow trimlow trimlow trimhigh q qb vdd 0 slicer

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
.options noopiter gminsteps=0
.control
set noaskquit
let half = @vdd[dc]/2
let window = 120p
let worst = 0
let worst_here = 0
let missed = 0
let decision = 0
let tck = 0
let tq = 0
let settled = 0
let missed_before = 0

* COMMON MODES
* rx_amp's output common mode runs from 283 to 456 mV at ss with the pad from rail to rail
* (benches/tables/amp at ss, transistors), so the sweep covers 280 to 460 mV.
foreach level 280 325 370 415 460
  let common_v = $level/1000
  alterparam common = $&common_v
  reset
  tran 0.5p 1.9n 0 0.5p
  let worst_here = 0
  let missed_before = missed

* Decisions 2 to 7. A decision counts only when q crosses half vdd the expected way
* within 120 ps of the clock edge and is within 10% of its rail there, so a stale
* crossing from another cycle can never pass for a late one.
  let decision = 2
  while decision <= 7
    let tck = -1
    meas tran tck when v(ck)=$&half rise=$&decision
    let tq = -1
    if decision - 2*floor(decision/2) eq 0
      meas tran tq when v(q)=$&half rise=1 td=$&tck
    else
      meas tran tq when v(q)=$&half fall=1 td=$&tck
    end
    let limit = tck + window
    meas tran settled find v(q) at=$&limit
    if tck < 0 or tq < tck or tq > tck + window
      let missed = missed + 1
    else
      if decision - 2*floor(decision/2) eq 0
        if settled < 0.9*@vdd[dc]
          let missed = missed + 1
        end
      else
        if settled > 0.1*@vdd[dc]
          let missed = missed + 1
        end
      end
      if tq - tck > worst_here
        let worst_here = tq - tck
      end
    end
    let decision = decision + 1
  end
  let here_ps = worst_here*1e12
  if missed eq missed_before
    echo "resolve_ps_cm$level = $&here_ps"
  end
  if worst_here > worst
    let worst = worst_here
  end
end

* A missed decision leaves resolve_ps unprinted, so the row fails on a missing figure. A miss
* also fails its meas, which signoff takes as a void run. Run once with 0.02 mV at ss: 30 misses.
echo "missed_decisions = $&missed"
if missed eq 0
  let resolve_ps = worst*1e12
  echo "resolve_ps = $&resolve_ps"
else
  echo "slicer: $&missed decisions missed, resolve_ps not printed"
end
.endc
.end
