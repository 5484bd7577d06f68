* CLOCK CONVERTER
* Gives the reset flop a CMOS copy of ckp. Its duty and delay do not reach the outputs.
.subckt div2_clock ckp ckn ntail clock clockb vdd vss params: wire=1
Ntail common ntail vss vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ 8 units, 90 uA, for 12 ps from ckp to clock at ss
Ninputp mirror ckp common vss nmos_slvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ slvt keeps the common node above 0.15 V at ss
Ninputn sense ckn common vss nmos_slvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ matches the other input
Nmirrordiode mirror mirror vdd vdd pmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same fins as the inputs
Nmirrorout sense mirror vdd vdd pmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ sense rises with ckp
Ninvertn clockb sense vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ trip point near the mirror's midpoint
Ninvertp clockb sense vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ balanced inverter
Nbuffern clock clockb vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ drives both flops' transmission gates
Nbufferp clock clockb vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ balanced inverter
Ccommon common vss {0.15f*wire*cfactor}
Cmirror mirror vss {0.15f*wire*cfactor}
Csense sense vss {0.15f*wire*cfactor}
Cclock clock vss {0.15f*wire*cfactor}
Cclockb clockb vss {0.15f*wire*cfactor}
.ends div2_clock

* RESET FLOP
* Static, so that rst is kept while the clock is parked. hold follows d one rising edge of ckp later.
* hold comes from the slave node through one inverter, to reach the force gate early in ckp's high phase.
.subckt div2_flop d clock clockb hold vdd vss params: wire=1
Nmastergaten d clockb master vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum, open while ckp is low
Nmastergatep d clock master vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Nmasterinvn masterb master vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ drives the slave gate and the hold inverter
Nmasterinvp masterb master vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ balanced inverter
Nmasterbackinvn masterback masterb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum keeper
Nmasterbackinvp masterback masterb vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum keeper
Nmasterbackn masterback clock master vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ closes the keeper while ckp is high
Nmasterbackp masterback clockb master vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Nslavegaten masterb clock slave vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ open while ckp is high, 2 fins for the hold inverter's gate
Nslavegatep masterb clockb slave vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same
Nslaveinvn held slave vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum, keeper only
Nslaveinvp held slave vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Nslavebackinvn slaveback held vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum keeper
Nslavebackinvp slaveback held vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum keeper
Nslavebackn slaveback clockb slave vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ closes the keeper while ckp is low
Nslavebackp slaveback clock slave vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Nholdn hold slave vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ drives the 32-fin force gate in one stage
Nholdp hold slave vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ balanced inverter
Cmaster master vss {0.15f*wire*cfactor}
Cmasterb masterb vss {0.15f*wire*cfactor}
Cmasterback masterback vss {0.15f*wire*cfactor}
Cslave slave vss {0.15f*wire*cfactor}
Cheld held vss {0.15f*wire*cfactor}
Cslaveback slaveback vss {0.15f*wire*cfactor}
Chold hold vss {0.15f*wire*cfactor}
.ends div2_flop

* CML LATCH
* Tracks d while track is high and holds while hold is high. outn falls when dp is high.
* force high steers most of the tail into outp, whatever the clock does.
.subckt div2_latch dp dn track hold force ntail outp outn vdd vss params: wire=1
Ntail common ntail vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ 16 units, 170 uA at tt
Ntrackclock trackcommon track common vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ slvt, 2 fins a tail fin: lvt at 1 fin a tail fin dropped 90 mV on and left the tail in triode at ss
Nholdclock holdcommon hold common vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ matches the track clock
Ntrackp outn dp trackcommon vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ 48 fins, 3 uA/fin at the crossing at ss: 32 gave the tail 9 mV less headroom there
Ntrackn outp dn trackcommon vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches
Nholdp outn outp holdcommon vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ as the track pair, for the same headroom in hold
Nholdn outp outn holdcommon vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches
Nforce outp force common vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ as wide as a clock device, whose path has a pair in series
Nforcedummy outn vss common vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ same drain load on outn
* 32k/16: a larger load pulls the low output down, and the pair on it takes the tail's headroom.
* At ss with the passives at 0.8, 35k/16 left the tail 1 mV into triode and 43k/16 (with 32-fin
* pairs) 35 mV (doc/notes/div2-tail-headroom.md).
Rloadp vdd outp {2.0k*rfactor}
Rloadn vdd outn {2.0k*rfactor}
Ccommon common vss {0.15f*wire*cfactor}
Ctrackcommon trackcommon vss {0.15f*wire*cfactor}
Choldcommon holdcommon vss {0.15f*wire*cfactor}
* outp and outn carry their wire capacitors in div2
.ends div2_latch

* CML BUFFER
* Keeps the pi and c2c inputs off the latches. outp follows dp.
.subckt div2_buffer dp dn ntail outp outn vdd vss params: wire=1
Ntail common ntail vss vss nmos_lvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ 32 units, 340 uA at tt, into the slew bank, four pi cells and two c2c
Ninputp outn dp common vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ 48 fins lift the common node, so the tail keeps its current at ss with the resistors low
Ninputn outp dn common vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches
* 38k/32: the pi gate filters load i to ib with 20k, which takes a tenth of the swing.
* 35k/32 gave 0.29 V at ss with the passives at 0.8, 38k/32 0.30 V.
Rloadp vdd outp {1.2k*rfactor}
Rloadn vdd outn {1.2k*rfactor}
Ccommon common vss {0.15f*wire*cfactor}
.ends div2_buffer

.subckt div2 ckp ckn rst half en i ib q qb nbias vdd vss params: wire=1

* ENABLE
Nenablen enb en vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nenablep enb en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ntailpassn nbias en ntail vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ passes nbias, about 5k with the pmos
Ntailpassp nbias enb ntail vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ passes nbias
Ntailoff ntail enb vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ pulls every tail gate low when disabled
Centailb enb vss {0.15f*wire*cfactor}
Cntail ntail vss {0.15f*wire*cfactor}

* RESET
* Two flops on a CMOS copy of ckp. hold moves early in ckp's high phase, while the master is opaque.
Xclock ckp ckn ntail clock clockb vdd vss div2_clock wire={wire}
Xfirst rst clock clockb first vdd vss div2_flop wire={wire}
Xsecond first clock clockb hold vdd vss div2_flop wire={wire}
* Delay hold by 1 to 3 ps, so that i rises before the force returns when a release
* costs a cycle. The slower latches took that margin from 1.4 ps to about 0 at tt.
Choldtrim hold vss {0.5f*cfactor}

* LATCHES
* The master tracks ib while ckp is low, so q (its outn) lags i by a quarter period
* In reset the master's tail is steered into qbinner, so the master holds 0 and i stays low.
* The slave carries the same force devices, off, so all four latch outputs see the same load.
Xmaster ibinner iinner ckn ckp hold ntail qbinner qinner vdd vss div2_latch wire={wire}
Xslave qbinner qinner ckp ckn vss ntail iinner ibinner vdd vss div2_latch wire={wire}
Ciinner iinner vss {0.15f*wire*cfactor}
Cibinner ibinner vss {0.15f*wire*cfactor}
Cqinner qinner vss {0.15f*wire*cfactor}
Cqbinner qbinner vss {0.15f*wire*cfactor}

* BUFFERS
Xibuffer iinner ibinner ntail i ib vdd vss div2_buffer wire={wire}
Xqbuffer qinner qbinner ntail q qb vdd vss div2_buffer wire={wire}

* SLEW BANK
* Slows the edges into the interpolators so that a weighted sum of I and Q moves evenly
* with the code. With the pi and c2c inputs the 10-90% edge of i - ib is about 47 ps at ss.
Cslewi i vss {12f*cfactor}
Cslewib ib vss {12f*cfactor}
Cslewq q vss {12f*cfactor}
Cslewqb qb vss {12f*cfactor}

* HALF RATE BANK
* The half bit switches in the same bank again, so the edges keep their share of the period at 2 GHz out
Nhalfi halfi half vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ about 400 ohm on, 6 ps with the bank
Nhalfib halfib half vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same
Nhalfq halfq half vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same
Nhalfqb halfqb half vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same
Chalfi i halfi {12f*cfactor}
Chalfib ib halfib {12f*cfactor}
Chalfq q halfq {12f*cfactor}
Chalfqb qb halfqb {12f*cfactor}
Chalfinode halfi vss {0.15f*wire*cfactor}
Chalfibnode halfib vss {0.15f*wire*cfactor}
Chalfqnode halfq vss {0.15f*wire*cfactor}
Chalfqbnode halfqb vss {0.15f*wire*cfactor}

* OUTPUTS
Ci i vss {0.15f*wire*cfactor}
Cib ib vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
Cqb qb vss {0.15f*wire*cfactor}
.ends div2
