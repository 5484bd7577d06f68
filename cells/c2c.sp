* AMPLIFIER
* Mirror-loaded pair, sense rises with dp
.subckt c2c_amplifier dp dn ntail sense en vdd vss params: wire=1
Ntail common ntail vss vss nmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07 $ 6 units
Ninputdiode mirror dp common vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ slvt for headroom, inputs at 0.48-0.51 V common mode at ss
Ninputout sense dn common vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ matches
Nmirrordiode mirror mirrorgate vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same fins as the inputs
Nmirrorout sense mirrorgate vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ matches
* Disabled, the switch opens the diode and the hold turns both mirror devices off, because the
* gated stages ahead hold both inputs at vdd and the inputs then join the mirror to the parked
* sense node (doc/notes/c2c-idle-current.md).
Nmirrorswitch mirror en mirrorgate vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ 4 fins moved the duty by at most 0.17 ps at ss
Nmirrorhold mirrorgate en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ccommon common vss {0.15f*wire*cfactor}
Cmirror mirror vss {0.15f*wire*cfactor}
Cmirrorgate mirrorgate vss {0.15f*wire*cfactor}
.ends c2c_amplifier

.subckt c2c inp inn en out outb nbias vdd vss params: wire=1

* ENABLE
Nenablen enb en vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nenablep enb en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ntailpassn nbias en ntail vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ passes nbias, DC only
Ntailpassp nbias enb ntail vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ passes nbias
Ntailoff ntail enb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ pulls both tail gates low when disabled
Cenb enb vss {0.15f*wire*cfactor}
Cntail ntail vss {0.15f*wire*cfactor}

* AMPLIFIERS
* Two mirror images, so each output edge has one rising and one falling amplifier behind it
Xrising inp inn ntail senserising en vdd vss c2c_amplifier wire={wire}
Xfalling inn inp ntail sensefalling en vdd vss c2c_amplifier wire={wire}

* PARK
* Disabled, out rests low and outb high. The dummies keep the two sense nets equally loaded.
Nparkrising senserising enb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Nparkfalling sensefalling en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Ndummyrising senserising vdd vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ balances the falling park
Ndummyfalling sensefalling vss vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ balances the rising park
Csenserising senserising vss {0.15f*wire*cfactor}
Csensefalling sensefalling vss {0.15f*wire*cfactor}

* INVERTERS
Nfirstrisingn middleb senserising vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ FO5 into the output buffer
Nfirstrisingp middleb senserising vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same fins, the keepers even the edges
Nfirstfallingn middle sensefalling vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same as the rising side
Nfirstfallingp middle sensefalling vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same as the rising side
Cmiddle middle vss {0.15f*wire*cfactor}
Cmiddleb middleb vss {0.15f*wire*cfactor}

* KEEPERS
* Cross-coupled inverters make middle and middleb cross together, so rise and fall delays average
Nkeepn middle middleb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ a third of the inverter it fights
Nkeepp middle middleb vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same
Nkeepbn middleb middle vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same
Nkeepbp middleb middle vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same

* OUTPUT BUFFERS
* Two slicer clock inputs
Noutn out middleb vss vss nmos_lvt l=21n nfin=9 aseo=1.071e-14 adeo=1.071e-14 pseo=1.278e-06 pdeo=1.278e-06 $ two slicer clock inputs
Noutp out middleb vdd vdd pmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07 $ 9 to 6 held the duty within 0.8 ps at every corner (c2c-duty.md)
Noutbn outb middle vss vss nmos_lvt l=21n nfin=9 aseo=1.071e-14 adeo=1.071e-14 pseo=1.278e-06 pdeo=1.278e-06 $ same as out
Noutbp outb middle vdd vdd pmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07 $ same as out
Cout out vss {0.15f*wire*cfactor}
Coutb outb vss {0.15f*wire*cfactor}
.ends c2c
