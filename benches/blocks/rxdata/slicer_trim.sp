slicer trim step and range, by bisection of the input at each trim code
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
* A static differential input, set by bisection from the control section.
.param vdiff=0
Binp inpsource 0 V = {vdd/2 + vdiff/2}
Binn innsource 0 V = {vdd/2 - vdiff/2}
Rinp inpsource inp 150
Rinn innsource inn 150
Cinp inp 0 {10f*cfactor}
Cinn inn 0 {10f*cfactor}

* TRIM
.param t0=0 t1=0 t2=0 t3=0 t4=1
Vtrim0 trim0source 0 {t0*vdd}
Vtrim1 trim1source 0 {t1*vdd}
Vtrim2 trim2source 0 {t2*vdd}
Vtrim3 trim3source 0 {t3*vdd}
Vtrim4 trim4source 0 {t4*vdd}
Rtrim0 trim0source trim0 1k
Rtrim1 trim1source trim1 1k
Rtrim2 trim2source trim2 1k
Rtrim3 trim3source trim3 1k
Rtrim4 trim4source trim4 1k

* SLICER
Xslicer inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vslicer 0 slicer

* LOAD
Cq q 0 {0.5f*cfactor}
Cqb qb 0 {0.5f*cfactor}

* Source stepping alone for the operating point: Newton and gmin stepping hit a singular matrix
* on the slicer's trim varactors, whose drain and source are one net.
.options method=gear noopiter gminsteps=0
.control
set noaskquit
let half = @vdd[dc]/2
let low = 0
let high = 0
let step = 0
let middle = 0
let decision = 0
let flip = vector(32)
let code = 0
let bit = 0

* BISECTION
* Three decisions a run, the last one read at the end. The flip input is the one
* that cancels the trim, ideally -(code - 16)*2.7 mV.
foreach value 0 8 16 24 31
  let code = $value
  let bit = code - 2*floor(code/2)
  alterparam t0 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam t1 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam t2 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam t3 = $&bit
  let bit = floor(code/16)
  alterparam t4 = $&bit
  let low = -64m
  let high = 64m
  let step = 0
  while step < 9
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 0.5p 0.72n 0 0.5p
    let decision = v(q)[length(v(q)) - 1]
    if decision > half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let flip[code] = (low + high)/2
end

let trim_step_mv = (flip[0] - flip[31])/31*1e3
let trim_step_low_mv = (flip[0] - flip[16])/16*1e3
let trim_step_high_mv = (flip[16] - flip[31])/15*1e3
let trim_min_mv = -flip[0]*1e3
let trim_max_mv = -flip[31]*1e3
let slicer_offset_mv = flip[16]*1e3
let code8_mv = -flip[8]*1e3
let code24_mv = -flip[24]*1e3
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_low_mv = $&trim_step_low_mv"
echo "trim_step_high_mv = $&trim_step_high_mv"
echo "trim_min_mv = $&trim_min_mv"
echo "trim_max_mv = $&trim_max_mv"
echo "trim_code8_mv = $&code8_mv"
echo "trim_code24_mv = $&code24_mv"
echo "slicer_offset_mv = $&slicer_offset_mv"
.endc
.end
