slicer input-referred offset sigma from threshold sensitivities, by bisection
.include benches/common/tt.spice
.include cells/slicer.sp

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
* A static differential input, set by bisection from the control section. It is a source
* altered in place, because reset would also clear the threshold shifts.
Vdiff diff 0 0
Binp inpsource 0 V = {vdd/2} + v(diff)/2
Binn innsource 0 V = {vdd/2} - v(diff)/2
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
let middle = 0
let step = 0
let decision = 0
let nominal = 0
let shift = 0
let input_variance = 0
let latch_variance = 0

* BISECTION
* Flip input at trim code 16 to 0.06 mV, first with no threshold shift, then with
* one sigma (25 mV/sqrt(nfin)) on one device at a time. The shifts add in quadrature.
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let nominal = (low + high)/2

* NINP
let sigma = 25m/sqrt(@n.xslicer.ninp[nfin])
alter n.xslicer.ninp delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.ninp delvtrand = 0
let shift = (low + high)/2 - nominal
let input_variance = input_variance + shift^2

* NINN
let sigma = 25m/sqrt(@n.xslicer.ninn[nfin])
alter n.xslicer.ninn delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.ninn delvtrand = 0
let shift = (low + high)/2 - nominal
let input_variance = input_variance + shift^2

* NLATCHPN
let sigma = 25m/sqrt(@n.xslicer.nlatchpn[nfin])
alter n.xslicer.nlatchpn delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nlatchpn delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NLATCHNN
let sigma = 25m/sqrt(@n.xslicer.nlatchnn[nfin])
alter n.xslicer.nlatchnn delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nlatchnn delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NLATCHPP
let sigma = 25m/sqrt(@n.xslicer.nlatchpp[nfin])
alter n.xslicer.nlatchpp delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nlatchpp delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NLATCHNP
let sigma = 25m/sqrt(@n.xslicer.nlatchnp[nfin])
alter n.xslicer.nlatchnp delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nlatchnp delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NRESETOP
let sigma = 25m/sqrt(@n.xslicer.nresetop[nfin])
alter n.xslicer.nresetop delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nresetop delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NRESETON
let sigma = 25m/sqrt(@n.xslicer.nreseton[nfin])
alter n.xslicer.nreseton delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nreseton delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NRESETXP
let sigma = 25m/sqrt(@n.xslicer.nresetxp[nfin])
alter n.xslicer.nresetxp delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nresetxp delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NRESETXN
let sigma = 25m/sqrt(@n.xslicer.nresetxn[nfin])
alter n.xslicer.nresetxn delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nresetxn delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NBUFFERP1N
let sigma = 25m/sqrt(@n.xslicer.nbufferp1n[nfin])
alter n.xslicer.nbufferp1n delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nbufferp1n delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NBUFFERP1P
let sigma = 25m/sqrt(@n.xslicer.nbufferp1p[nfin])
alter n.xslicer.nbufferp1p delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nbufferp1p delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NBUFFERN1N
let sigma = 25m/sqrt(@n.xslicer.nbuffern1n[nfin])
alter n.xslicer.nbuffern1n delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nbuffern1n delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* NBUFFERN1P
let sigma = 25m/sqrt(@n.xslicer.nbuffern1p[nfin])
alter n.xslicer.nbuffern1p delvtrand = $&sigma
let low = -64m
let high = 64m
let step = 0
while step < 11
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 0.5p 0.72n 0 0.5p
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
alter n.xslicer.nbuffern1p delvtrand = 0
let shift = (low + high)/2 - nominal
let latch_variance = latch_variance + shift^2

* A pair shift of zero means the threshold shifts did not reach the devices.
if input_variance = 0
  echo "slicer_offset: no shift from the input pair"
  quit 1
end
let pair_sigma_mv = sqrt(input_variance)*1e3
let latch_sigma_mv = sqrt(latch_variance)*1e3
let slicer_sigma_mv = sqrt(input_variance + latch_variance)*1e3
echo "pair_sigma_mv = $&pair_sigma_mv"
echo "latch_sigma_mv = $&latch_sigma_mv"
echo "slicer_sigma_mv = $&slicer_sigma_mv"
.endc
.end
