cmref_loop: loop gains of the VCMO and VCMI buffers with their switched loads

* Five copies of bias and cmref, each with the loads of one state of the circuit:
*   off     CK1 low, every sampling and summing-node switch open: the decoupling and the
*           junctions of the open switches only
*   run     CK1 high, so the refresh capacitors of both CMFBs are on VCMO, and path A in
*           its sampling half, so one bank of 28 units a side and path A's summing nodes
*           are on VCMI
*   reset   RST_N low: both OTAs with their outputs on VCMO and cmc on VBCM, CK1 high,
*           all eight banks sampling and all four summing nodes on VCMI
*   source  reset, with a current drawn from VCMO so that its buffer sources 150 uA
*   sink    reset, with a current pushed into VCMO so that its buffer sinks 150 uA
* The last two are the largest reset currents that the VCMO buffer must carry, where one
* of its output devices is nearly off. The real cells make the loads in the three reset
* copies. In off and run the refresh network is built here from the OTA's devices, and the
* feedback block's outputs sit on a source at 0.55 V, which stands for the OTA outputs and
* makes CF a plain load on VCMI.
*
* Loop break: each buffer's feedback runs from its output through a resistor (vcmofb and
* vcmifb inside cmref) to the gate of its feedback device. A floating current i across that
* resistor is a series voltage i Z, with Z the series branch of the resistor's pi model,
* which a replica measures as -1 / y21. With that voltage source and a current into the
* gate node, Tian's formula gives the return ratio with every load in place. Check k is a
* small loop with a known return ratio, broken the same way.

* supply and references
vdd VDDA 0 {vdd}
vlow vlow 0 0
vout0 vout0 0 0.55

* bias, cmref and the DAC common mode through its 250 ohm, loop-break probes
.subckt bench_ref vdda vbp vbpc vbnc vbn vbcm inp inn vcmo vcmi
iref vdda iref 10u
xbias iref vbp vbpc vbnc vbn vbcm vdda 0 bias
vdacp dacp 0 0.55
vdacn dacn 0 0.55
rdacp dacp inp 250
rdacn dacn inn 250
xcdacp inp 0 cap_cmim w=18u l=18u
xcdacn inn 0 cap_cmim w=18u l=18u
vsup vdda vddc 0
xc inp inn vcmoc vcmic vbp vbn vddc 0 cmref
vmo vcmoc vcmo 0
vmi vcmic vcmi 0
ivo vcmoc xc.vcmofb dc 0 ac 0
iio 0 xc.vcmofb dc 0 ac 0
ivi vcmic xc.vcmifb dc 0 ac 0
iii 0 xc.vcmifb dc 0 ac 0
.ends bench_ref

* one OTA's CMFB refresh network and reset gates as VCMO sees them, devices as in ota
.subckt bench_refresh vcmo vbcm ck1 ck1b cmr cmrb out vdda
xopn refpo ck1 vcmo 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xopp refpo ck1b vcmo vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcpn refpc ck1 vbcm 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcpp refpc ck1b vbcm vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xonn refno ck1 vcmo 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xonp refno ck1b vcmo vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcnn refnc ck1 vbcm 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcnp refnc ck1b vbcm vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp0 refpc refpo cap_cmim w=4u l=4u
xrp1 refpc refpo cap_cmim w=4u l=4u
xrp2 refpc refpo cap_cmim w=4u l=4u
xrp3 refpc refpo cap_cmim w=4u l=4u
xrn0 refnc refno cap_cmim w=4u l=4u
xrn1 refnc refno cap_cmim w=4u l=4u
xrn2 refnc refno cap_cmim w=4u l=4u
xrn3 refnc refno cap_cmim w=4u l=4u
xcmrpn out cmr vcmo 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.2p as=4.4p pd=17.6u ps=26.4u
xcmrpp out cmrb vcmo vdda sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.4p as=7.6p pd=35.2u ps=44u
xcmrnn out cmr vcmo 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.2p as=4.4p pd=17.6u ps=26.4u
xcmrnp out cmrb vcmo vdda sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.4p as=7.6p pd=35.2u ps=44u
.ends bench_refresh

* one path's four banks and feedback block, transfer switches and bottom-plate short open
.subckt bench_path inp inn vcmi sump sumn outp outn se0 se1 se2 se3 sd0 sd1 sd2 sd3
+ sdb0 sdb1 sdb2 sdb3 re rd rdb vdda
xs0 inp inn bp0 bn0 tp00 tp01 tp02 tp03 tn00 tn01 tn02 tn03 sump sumn vcmi se0 sd0 sdb0 0 0 0 0 0 vdda vdda 0 sampler
xt0 bp0 bn0 tp00 tp01 tp02 tp03 tn00 tn01 tn02 tn03 0 taparray
xs1 inp inn bp1 bn1 tp10 tp11 tp12 tp13 tn10 tn11 tn12 tn13 sump sumn vcmi se1 sd1 sdb1 0 0 0 0 0 vdda vdda 0 sampler
xt1 bp1 bn1 tp10 tp11 tp12 tp13 tn10 tn11 tn12 tn13 0 taparray
xs2 inp inn bp2 bn2 tp20 tp21 tp22 tp23 tn20 tn21 tn22 tn23 sump sumn vcmi se2 sd2 sdb2 0 0 0 0 0 vdda vdda 0 sampler
xt2 bp2 bn2 tp20 tp21 tp22 tp23 tn20 tn21 tn22 tn23 0 taparray
xs3 inp inn bp3 bn3 tp30 tp31 tp32 tp33 tn30 tn31 tn32 tn33 sump sumn vcmi se3 sd3 sdb3 0 0 0 0 0 vdda vdda 0 sampler
xt3 bp3 bn3 tp30 tp31 tp32 tp33 tn30 tn31 tn32 tn33 0 taparray
xf sump sumn outp outn vcmi re rd rdb vdda 0 feedback
.ends bench_path

* off
xoff VDDA vbpoff vbpcoff vbncoff vbnoff vbcmoff inpoff innoff vcmooff vcmioff bench_ref
xoffra vcmooff vbcmoff vlow VDDA vlow VDDA vout0 VDDA bench_refresh
xoffrb vcmooff vbcmoff vlow VDDA vlow VDDA vout0 VDDA bench_refresh
xoffpa inpoff innoff vcmioff sumapoff sumanoff vout0 vout0 vlow vlow vlow vlow vlow vlow vlow vlow
+ VDDA VDDA VDDA VDDA vlow vlow VDDA VDDA bench_path
xoffpb inpoff innoff vcmioff sumbpoff sumbnoff vout0 vout0 vlow vlow vlow vlow vlow vlow vlow vlow
+ VDDA VDDA VDDA VDDA vlow vlow VDDA VDDA bench_path

* run
xrun VDDA vbprun vbpcrun vbncrun vbnrun vbcmrun inprun innrun vcmorun vcmirun bench_ref
xrunra vcmorun vbcmrun VDDA vlow vlow VDDA vout0 VDDA bench_refresh
xrunrb vcmorun vbcmrun VDDA vlow vlow VDDA vout0 VDDA bench_refresh
xrunpa inprun innrun vcmirun sumaprun sumanrun vout0 vout0 VDDA vlow vlow vlow VDDA vlow vlow vlow
+ vlow VDDA VDDA VDDA VDDA VDDA vlow VDDA bench_path
xrunpb inprun innrun vcmirun sumbprun sumbnrun vout0 vout0 vlow vlow vlow vlow vlow vlow vlow vlow
+ VDDA VDDA VDDA VDDA vlow vlow VDDA VDDA bench_path

* reset, with both OTAs, the multiplexer in its reset state and the 1 pF loads
xrst VDDA vbprst vbpcrst vbncrst vbnrst vbcmrst inprst innrst vcmorst vcmirst bench_ref
xrstota suman sumap outap outan vcmorst vbprst vbpcrst vbncrst vbnrst vbcmrst VDDA vlow vlow VDDA
+ VDDA vlow VDDA 0 ota
xrstotb sumbn sumbp outbp outbn vcmorst vbprst vbpcrst vbncrst vbnrst vbcmrst VDDA vlow vlow VDDA
+ VDDA vlow VDDA 0 ota
xrstpa inprst innrst vcmirst sumap suman outap outan VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ vlow vlow vlow vlow VDDA VDDA vlow VDDA bench_path
xrstpb inprst innrst vcmirst sumbp sumbn outbp outbn VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ vlow vlow vlow vlow VDDA VDDA vlow VDDA bench_path
xrstmux outap outan outbp outbn outp outn VDDA vlow vlow VDDA VDDA 0 mux
xrstlp outp 0 cap_cmim w=25.8u l=25.8u
xrstln outn 0 cap_cmim w=25.8u l=25.8u

* reset, with the buffer's source current set in the control section
xsrc VDDA vbpsrc vbpcsrc vbncsrc vbnsrc vbcmsrc inpsrc innsrc vcmosrc vcmisrc bench_ref
xsrcota sumansrc sumapsrc outapsrc outansrc vcmosrc vbpsrc vbpcsrc vbncsrc vbnsrc vbcmsrc VDDA vlow vlow VDDA
+ VDDA vlow VDDA 0 ota
xsrcotb sumbnsrc sumbpsrc outbpsrc outbnsrc vcmosrc vbpsrc vbpcsrc vbncsrc vbnsrc vbcmsrc VDDA vlow vlow VDDA
+ VDDA vlow VDDA 0 ota
xsrcpa inpsrc innsrc vcmisrc sumapsrc sumansrc outapsrc outansrc VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ vlow vlow vlow vlow VDDA VDDA vlow VDDA bench_path
xsrcpb inpsrc innsrc vcmisrc sumbpsrc sumbnsrc outbpsrc outbnsrc VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ vlow vlow vlow vlow VDDA VDDA vlow VDDA bench_path
xsrcmux outapsrc outansrc outbpsrc outbnsrc outpsrc outnsrc VDDA vlow vlow VDDA VDDA 0 mux
xsrclp outpsrc 0 cap_cmim w=25.8u l=25.8u
xsrcln outnsrc 0 cap_cmim w=25.8u l=25.8u
iloadsrc 0 vcmosrc dc 0

* reset, with the buffer's sink current set in the control section
xsnk VDDA vbpsnk vbpcsnk vbncsnk vbnsnk vbcmsnk inpsnk innsnk vcmosnk vcmisnk bench_ref
xsnkota sumansnk sumapsnk outapsnk outansnk vcmosnk vbpsnk vbpcsnk vbncsnk vbnsnk vbcmsnk VDDA vlow vlow VDDA
+ VDDA vlow VDDA 0 ota
xsnkotb sumbnsnk sumbpsnk outbpsnk outbnsnk vcmosnk vbpsnk vbpcsnk vbncsnk vbnsnk vbcmsnk VDDA vlow vlow VDDA
+ VDDA vlow VDDA 0 ota
xsnkpa inpsnk innsnk vcmisnk sumapsnk sumansnk outapsnk outansnk VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ vlow vlow vlow vlow VDDA VDDA vlow VDDA bench_path
xsnkpb inpsnk innsnk vcmisnk sumbpsnk sumbnsnk outbpsnk outbnsnk VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ vlow vlow vlow vlow VDDA VDDA vlow VDDA bench_path
xsnkmux outapsnk outansnk outbpsnk outbnsnk outpsnk outnsnk VDDA vlow vlow VDDA VDDA 0 mux
xsnklp outpsnk 0 cap_cmim w=25.8u l=25.8u
xsnkln outnsnk 0 cap_cmim w=25.8u l=25.8u
iloadsnk 0 vcmosnk dc 0

* replicas of the two loop-break resistors at their DC levels, for their series branch
xzo zoa zob 0 rppd w=0.5u l=4u
vzoa zoa 0 dc 0.55 ac 1
vzob zob 0 dc 0.55
xzi zia zib 0 rppd w=0.5u l=4u
vzia zia 0 dc 0.3 ac 1
vzib zib 0 dc 0.3

* check k: a known loop broken across a 100 kohm resistor into a 0.3 pF gate node b
* T = g1 Zw g2 (Za || (R + Zb)) Zb / (R + Zb), 58 degrees at 2.8 MHz
gk1 wk 0 bk 0 1e-4
rwk wk 0 1e6
cwk wk 0 10p
gk2 0 ak wk 0 1e-3
rak ak 0 2e3
cak ak 0 2p
rkk ak bk 100e3
cbk bk 0 0.3p
ivk ak bk dc 0 ac 0
iik 0 bk dc 0 ac 0
xzk zka zkb 0 bench_rk
vzka zka 0 dc 0 ac 1
vzkb zkb 0 dc 0
.subckt bench_rk a b gnd
r a b 100e3
.ends bench_rk

.control
set num_threads=1

* 1 Tohm from every node to ground, for the floating plates behind open switches
option rshunt=1e12

let fails = 0
let opbad = 0

op

* the OTAs' own common-mode current in reset, then the loads that make the VCMO buffer
* source and sink 150 uA in the last two copies
let iota = -i(v.xrst.vmo)
let iextsrc = -150e-6 - iota
let iextsnk = 150e-6 - iota
alter iloadsrc dc = $&iextsrc
alter iloadsnk dc = $&iextsnk
op

* each copy must sit at a DC solution, since a failed operating point silently becomes a
* transient one: the sense nodes at their resistor ratios and each buffer on its sense
foreach k off run rst src snk
  let osense = v(x{$k}.xc.vcmosense)
  let isense = v(x{$k}.xc.vcmisense)
  let incm = (v(inp{$k}) + v(inn{$k})) / 2
  let derr = abs(osense - incm)
  if derr > 1e-3
    let const.opbad = const.opbad + 1
    echo cmref_loop: copy $k is not at a DC solution at the VCMO sense
  end
  let derr = abs(isense - incm * 180 / 330)
  if derr > 5e-3
    let const.opbad = const.opbad + 1
    echo cmref_loop: copy $k is not at a DC solution at the VCMI sense
  end
  let derr = abs(v(vcmo{$k}) - osense)
  if derr > 5e-3
    let const.opbad = const.opbad + 1
    echo cmref_loop: VCMO of copy $k is more than 5 mV from its sense
  end
  let derr = abs(v(vcmi{$k}) - isense)
  if derr > 5e-3
    let const.opbad = const.opbad + 1
    echo cmref_loop: VCMI of copy $k is more than 5 mV from its sense
  end
end
let vcmoerr = (v(vcmooff) - v(xoff.xc.vcmosense)) * 1e3
let vcmierr = (v(vcmioff) - v(xoff.xc.vcmisense)) * 1e3
let vcmorerr = (v(vcmorst) - v(xrst.xc.vcmosense)) * 1e3
let vcmirerr = (v(vcmirst) - v(xrst.xc.vcmisense)) * 1e3
let vcmosink = -i(v.xrst.vmo) * 1e6
let vcmisink = -i(v.xrst.vmi) * 1e6
let vcmoserr = (v(vcmosrc) - v(xsrc.xc.vcmosense)) * 1e3
let vcmokerr = (v(vcmosnk) - v(xsnk.xc.vcmosense)) * 1e3
let vcmosrcua = i(v.xsrc.vmo) * 1e6
let vcmosnkua = -i(v.xsnk.vmo) * 1e6

* output devices of the VCMO buffer, idle and at the two largest reset currents
foreach k off src snk
  let iop{$k} = abs(@n.x{$k}.xc.xosrc.nsg13_lv_pmos[ids]) * 1e6
  let ion{$k} = abs(@n.x{$k}.xc.xoout.nsg13_lv_nmos[ids]) * 1e6
end

* supply currents of the two buffers from their devices on VDDA, which must add up to the
* current into the cell's VDDA
let iosup = abs(@n.xoff.xc.xopdin.nsg13_lv_pmos[ids]) + abs(@n.xoff.xc.xopmin.nsg13_lv_pmos[ids])
let iosup = iosup + abs(@n.xoff.xc.xopdfb.nsg13_lv_pmos[ids]) + abs(@n.xoff.xc.xopmfb.nsg13_lv_pmos[ids])
let iosup = iosup + abs(@n.xoff.xc.xorep.nsg13_lv_pmos[ids]) + abs(@n.xoff.xc.xopdh.nsg13_lv_pmos[ids])
let iosup = iosup + abs(@n.xoff.xc.xopmh.nsg13_lv_pmos[ids]) + abs(@n.xoff.xc.xobsrc.nsg13_lv_pmos[ids])
let iosup = (iosup + abs(@n.xoff.xc.xosrc.nsg13_lv_pmos[ids])) * 1e6
let iisup = abs(@n.xoff.xc.xitail.nsg13_lv_pmos[ids]) + abs(@n.xoff.xc.xisrc.nsg13_lv_pmos[ids])
let iisup = iisup * 1e6
let icell = i(v.xoff.vsup) * 1e6
let derr = abs(iosup + iisup - icell) / icell
if derr > 0.01
  let const.fails = const.fails + 1
  echo cmref_loop: the buffers' device currents do not add up to the cell's supply current
end
let pcell = icell * v(VDDA)
set opplot = "$curplot"

* Tian's method, voltage run and current run for each buffer, all copies and check k at once
foreach b o i
  foreach k off run rst src snk
    alter i.x{$k}.iv{$b} acmag = 1
  end
  alter ivk acmag = 1
  ac dec 20 10 1g
  let z = 1 / i(vz{$b}b)
  foreach k off run rst src snk
    let vb = v(x{$k}.xc.vcm{$b}fb)
    let tv{$b}{$k} = -(vb - z) / vb
  end
  let zk = 1 / i(vzkb)
  let tvk = -(v(bk) - zk) / v(bk)
  set vplot = "$curplot"
  foreach k off run rst src snk
    alter i.x{$k}.iv{$b} acmag = 0
    alter i.x{$k}.ii{$b} acmag = 1
  end
  alter ivk acmag = 0
  alter iik acmag = 1
  ac dec 20 10 1g
  let z = 1 / i(vz{$b}b)
  foreach k off run rst src snk
    let ret = (v(x{$k}.xc.vcm{$b}fb) - v(vcm{$b}{$k})) / z
    let ti = ret / (1 - ret)
    let tv = {$vplot}.tv{$b}{$k}
    let t{$b}{$k} = (tv * ti - 1) / (tv + ti + 2)
    let mag{$b}{$k} = db(t{$b}{$k})
    let ph{$b}{$k} = 180 + 180 / pi * cph(t{$b}{$k})
    let ugf{$b}{$k} = -1
    let pm{$b}{$k} = -999
    meas ac ugf{$b}{$k} when mag{$b}{$k}=0 fall=last > /dev/null
    meas ac pm{$b}{$k} find ph{$b}{$k} at=ugf{$b}{$k} > /dev/null
    let found = ugf{$b}{$k}
    if found < 0
      let const.fails = const.fails + 1
      echo cmref_loop: no unity-gain crossing of vcm$b in copy $k
    end
    let dc{$b}{$k} = mag{$b}{$k}[0]
  end
  let zk = 1 / i(vzkb)
  let ret = (v(bk) - v(ak)) / zk
  let ti = ret / (1 - ret)
  let tk = ({$vplot}.tvk * ti - 1) / ({$vplot}.tvk + ti + 2)
  let magk = db(tk)
  let phk = 180 + 180 / pi * cph(tk)
  let ugfk = -1
  let pmk = -999
  meas ac ugfk when magk=0 fall=last > /dev/null
  meas ac pmk find phk at=ugfk > /dev/null
  foreach k off run rst src snk
    alter i.x{$k}.ii{$b} acmag = 0
  end
  alter iik acmag = 0
  set plot$b = "$curplot"
end

* check k against its exact return ratio
let s = j(2 * pi * frequency)
let zw = 1 / (1 / 1e6 + s * 10e-12)
let za = 1 / (1 / 2e3 + s * 2e-12)
let zb = 1 / (s * 0.3e-12)
let te = 1e-4 * zw * 1e-3 / (1 / za + 1 / (100e3 + zb)) * zb / (100e3 + zb)
let mage = db(te)
let phe = 180 + 180 / pi * cph(te)
let ugfe = -1
let pme = 999
meas ac ugfe when mage=0 fall=last > /dev/null
meas ac pme find phe at=ugfe > /dev/null
let chk = pmk - pme
let chkugf = ugfk / ugfe

* worst over the copies; VCMI in the source and sink copies is the same as in reset
foreach k off run rst src snk
  let pmo{$k} = {$ploto}.pmo{$k}
  let ugfo{$k} = {$ploto}.ugfo{$k} / 1e6
  let dco{$k} = {$ploto}.dco{$k}
  let ugfi{$k} = ugfi{$k} / 1e6
end
compose pmo values $&pmooff $&pmorun $&pmorst $&pmosrc $&pmosnk
compose pmi values $&pmioff $&pmirun $&pmirst
compose ugfo values $&ugfooff $&ugforun $&ugforst $&ugfosrc $&ugfosnk
compose ugfi values $&ugfioff $&ugfirun $&ugfirst
compose dco values $&dcooff $&dcorun $&dcorst $&dcosrc $&dcosnk
compose dci values $&dcioff $&dcirun $&dcirst
let pmow = vecmin(pmo)
let pmiw = vecmin(pmi)
let ugfow = vecmin(ugfo)
let ugfiw = vecmin(ugfi)
let dcow = vecmin(dco)
let dciw = vecmin(dci)

* a method that misses its known answer by more than 2 degrees, or an operating point that
* is no DC solution, voids the margins
let fails = const.fails + const.opbad
let void = const.opbad
let derr = abs(chk)
if derr > 2
  let fails = fails + 1
  let void = 1
  echo cmref_loop: the loop-break method misses check k by more than 2 degrees
end
let derr = abs(chkugf - 1)
if derr > 0.02
  let fails = fails + 1
  let void = 1
  echo cmref_loop: the loop-break method misses the unity-gain frequency of check k by more than 2%
end
if void > 0
  let pmow = -999
  let pmiw = -999
end
let pmw = pmow
if pmiw < pmw
  let pmw = pmiw
end

let vcmoerr = {$opplot}.vcmoerr
let vcmierr = {$opplot}.vcmierr
let vcmorerr = {$opplot}.vcmorerr
let vcmirerr = {$opplot}.vcmirerr
let vcmosink = {$opplot}.vcmosink
let vcmisink = {$opplot}.vcmisink
let vcmoserr = {$opplot}.vcmoserr
let vcmokerr = {$opplot}.vcmokerr
compose vcmoload values $&vcmorerr $&vcmoserr $&vcmokerr
let vcmoloaderr = vecmax(abs(vcmoload))
let vcmosrcua = {$opplot}.vcmosrcua
let vcmosnkua = {$opplot}.vcmosnkua
foreach k off src snk
  let iop{$k} = {$opplot}.iop{$k}
  let ion{$k} = {$opplot}.ion{$k}
end
let iosup = {$opplot}.iosup
let iisup = {$opplot}.iisup
let icell = {$opplot}.icell
let pcell = {$opplot}.pcell

echo vcmo_phase_margin_deg = $&pmow
echo vcmi_phase_margin_deg = $&pmiw
echo phase_margin_deg = $&pmw
echo vcmo_pm_off_deg = $&pmooff
echo vcmo_pm_refresh_deg = $&pmorun
echo vcmo_pm_reset_deg = $&pmorst
echo vcmo_pm_source_deg = $&pmosrc
echo vcmo_pm_sink_deg = $&pmosnk
echo vcmi_pm_off_deg = $&pmioff
echo vcmi_pm_sampling_deg = $&pmirun
echo vcmi_pm_reset_deg = $&pmirst
echo vcmo_ugf_mhz = $&ugfow
echo vcmi_ugf_mhz = $&ugfiw
echo vcmo_ugf_off_mhz = $&ugfooff
echo vcmo_ugf_refresh_mhz = $&ugforun
echo vcmo_ugf_reset_mhz = $&ugforst
echo vcmo_ugf_source_mhz = $&ugfosrc
echo vcmo_ugf_sink_mhz = $&ugfosnk
echo vcmi_ugf_off_mhz = $&ugfioff
echo vcmi_ugf_sampling_mhz = $&ugfirun
echo vcmi_ugf_reset_mhz = $&ugfirst
echo vcmo_loop_gain_db = $&dcow
echo vcmi_loop_gain_db = $&dciw
echo vcmo_buffer_supply_ua = $&iosup
echo vcmi_buffer_supply_ua = $&iisup
echo cmref_supply_ua = $&icell
echo cmref_power_uw = $&pcell
echo vcmo_error_mv = $&vcmoerr
echo vcmi_error_mv = $&vcmierr
echo vcmo_reset_error_mv = $&vcmorerr
echo vcmi_reset_error_mv = $&vcmirerr
echo vcmo_reset_sink_ua = $&vcmosink
echo vcmi_reset_sink_ua = $&vcmisink
echo vcmo_source_ua = $&vcmosrcua
echo vcmo_source_error_mv = $&vcmoserr
echo vcmo_sink_ua = $&vcmosnkua
echo vcmo_sink_error_mv = $&vcmokerr
echo vcmo_load_error_mv = $&vcmoloaderr
echo vcmo_idle_pmos_ua = $&iopoff
echo vcmo_idle_nmos_ua = $&ionoff
echo vcmo_source_pmos_ua = $&iopsrc
echo vcmo_source_nmos_ua = $&ionsrc
echo vcmo_sink_pmos_ua = $&iopsnk
echo vcmo_sink_nmos_ua = $&ionsnk
echo check_pm_deg = $&pmk
echo check_exact_pm_deg = $&pme
echo check_error_deg = $&chk
echo measure_failures = $&fails

shell sh $ROOT/bench/cpu_time.sh
.endc

.end
