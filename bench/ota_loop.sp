ota_loop: OTA differential and common-mode loop gains in the transfer and reset configurations

* Ten copies of bias and OTA, each with its own next stage, are measured at once:
*   n1 n2   transfer, normal taps (28 units per side)
*   u1 u2   transfer, one-unit tap
*   z1 z2   transfer, no tap
*   r1 r2   reset: summing nodes at VCMI, outputs shorted, multiplexer open
*   lo hi   as n1, with both outputs held at 0.30 V and at 0.80 V by the CMFB
* Copies ending in 1 have CK1 high (refresh capacitors at VCMO and VBCM), those ending in 2
* CK2 high (refresh capacitors across the sense capacitors). Each state is its own copy
* because an operating point after an alter of a DC source does not converge reliably here.
* Two small circuits with known loop gains check the two loop-gain methods (c and q).
*
* Differential loop: Tian's injection at the OTA outputs, a 0 V source in series with each
* output and a current source into it, driven in antiphase, once with the voltage and once
* with the current; all loading stays in place.
* Common-mode loop: every common-mode feedback path through the CMFB passes through cmc, whose
* two sides are capacitive (sense capacitors and control gates). The forward gain (output
* common mode over cmc) is measured with a current into cmc, the feedback gain (cmc over output
* common mode) with a current into both outputs; their product is the loop gain. Circuit q
* shows the error of this split against the exact return ratio.
*
* Operating point: cmc and the summing nodes have no DC path. bench_hold holds each of them at
* DC only, with a current proportional to its error low-passed at 0.16 mHz: cmc at
* VBCM + (output common mode - VCMO), the steady state of the switched-capacitor CMFB (its
* sense capacitors then hold VCMO - VBCM), and the summing nodes at VCMI. A large resistor
* would drop tens of mV of gate leakage, and 1 MH inductors made the operating point fail in
* some corners. From 1 kHz up the holds carry no signal.

* supplies, references and static clocks
vdd VDDA 0 {vdd}
vcmi0 vcmi0 0 0.3
vcmo0 vcmo0 0 0.55
vlow0 vlow0 0 0.30
vhigh0 vhigh0 0 0.80
vck1h ck1h 0 {vdd}
vck1l ck1l 0 0
vck2h ck2h 0 {vdd}
vck2l ck2l 0 0

* feedback capacitor, 24 units, PLUS on the summing node
.subckt bench_cf sum out
X0 sum out cap_cmim w=4u l=4u
X1 sum out cap_cmim w=4u l=4u
X2 sum out cap_cmim w=4u l=4u
X3 sum out cap_cmim w=4u l=4u
X4 sum out cap_cmim w=4u l=4u
X5 sum out cap_cmim w=4u l=4u
X6 sum out cap_cmim w=4u l=4u
X7 sum out cap_cmim w=4u l=4u
X8 sum out cap_cmim w=4u l=4u
X9 sum out cap_cmim w=4u l=4u
X10 sum out cap_cmim w=4u l=4u
X11 sum out cap_cmim w=4u l=4u
X12 sum out cap_cmim w=4u l=4u
X13 sum out cap_cmim w=4u l=4u
X14 sum out cap_cmim w=4u l=4u
X15 sum out cap_cmim w=4u l=4u
X16 sum out cap_cmim w=4u l=4u
X17 sum out cap_cmim w=4u l=4u
X18 sum out cap_cmim w=4u l=4u
X19 sum out cap_cmim w=4u l=4u
X20 sum out cap_cmim w=4u l=4u
X21 sum out cap_cmim w=4u l=4u
X22 sum out cap_cmim w=4u l=4u
X23 sum out cap_cmim w=4u l=4u
.ends bench_cf

* taps in transfer, 1 + 7 + 19 + 1 units, PLUS on the summing node
.subckt bench_taps sum gnd
X0 sum gnd cap_cmim w=4u l=4u
X1 sum gnd cap_cmim w=4u l=4u
X2 sum gnd cap_cmim w=4u l=4u
X3 sum gnd cap_cmim w=4u l=4u
X4 sum gnd cap_cmim w=4u l=4u
X5 sum gnd cap_cmim w=4u l=4u
X6 sum gnd cap_cmim w=4u l=4u
X7 sum gnd cap_cmim w=4u l=4u
X8 sum gnd cap_cmim w=4u l=4u
X9 sum gnd cap_cmim w=4u l=4u
X10 sum gnd cap_cmim w=4u l=4u
X11 sum gnd cap_cmim w=4u l=4u
X12 sum gnd cap_cmim w=4u l=4u
X13 sum gnd cap_cmim w=4u l=4u
X14 sum gnd cap_cmim w=4u l=4u
X15 sum gnd cap_cmim w=4u l=4u
X16 sum gnd cap_cmim w=4u l=4u
X17 sum gnd cap_cmim w=4u l=4u
X18 sum gnd cap_cmim w=4u l=4u
X19 sum gnd cap_cmim w=4u l=4u
X20 sum gnd cap_cmim w=4u l=4u
X21 sum gnd cap_cmim w=4u l=4u
X22 sum gnd cap_cmim w=4u l=4u
X23 sum gnd cap_cmim w=4u l=4u
X24 sum gnd cap_cmim w=4u l=4u
X25 sum gnd cap_cmim w=4u l=4u
X26 sum gnd cap_cmim w=4u l=4u
X27 sum gnd cap_cmim w=4u l=4u
.ends bench_taps

* multiplexer stand-in, 500 ohm into the 1 pF load
* The 4 units to ground stand for the junctions of the switch on the OTA side.
.subckt bench_mux out
Xres out pin 0 rppd w=2u l=3.6u
Xload pin 0 cap_cmim w=25.8u l=25.8u
Xj0 out 0 cap_cmim w=4u l=4u
Xj1 out 0 cap_cmim w=4u l=4u
Xj2 out 0 cap_cmim w=4u l=4u
Xj3 out 0 cap_cmim w=4u l=4u
.ends bench_mux

* open multiplexer, its junctions only
.subckt bench_muxopen out
Xj0 out 0 cap_cmim w=4u l=4u
Xj1 out 0 cap_cmim w=4u l=4u
Xj2 out 0 cap_cmim w=4u l=4u
Xj3 out 0 cap_cmim w=4u l=4u
.ends bench_muxopen

* DC-only hold of node at ref, shared with the model's block decks
.include hold.spice

* one path: bias, OTA with CMR low and CMRB high, references through their source impedances,
* loop-break probes, feedback capacitors and the configuration's taps and output load
* taps is 28 (normal taps), 1 (one-unit tap) or 0 (no tap). reset=1 replaces the holds on the
* summing nodes with 1 kohm to VCMI for each summing-node switch, opens the multiplexer and
* shorts the outputs through 3 kohm.
.subckt bench_path vdda vcmi0 vcmo0 ck1s ck1bs ck2s ck2bs taps=28 reset=0
iref vdda iref 10u
vbsup vdda vddb 0
xbias iref vbp vbpc vbnc vbn vbcm vddb 0 bias
vsup vdda vddo 0
xota inp inn outp outn vcmo vbp vbpc vbnc vbn vbcm ck1 ck1b ck2 ck2b 0 vddo vddo 0 ota
Xrvcmi vcmi0 vcmi 0 rppd w=0.5u l=3.6u
Xcvcmi vcmi 0 cap_cmim w=36u l=36u
Xrvcmo vcmo0 vcmo 0 rppd w=0.5u l=3.6u
Xcvcmo vcmo 0 cap_cmim w=26u l=26u
Xrck1 ck1s ck1 0 rppd w=1u l=0.5u
Xrck1b ck1bs ck1b 0 rppd w=1u l=0.5u
Xrck2 ck2s ck2 0 rppd w=1u l=0.5u
Xrck2b ck2bs ck2b 0 rppd w=1u l=0.5u
vtp outp yp dc 0 ac 0
vtn outn yn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0
icm 0 xota.cmc dc 0 ac 0
ecmc cmcset 0 vol='v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcmo)'
xhold xota.cmc cmcset bench_hold
xcfp inn yp bench_cf
xcfn inp yn bench_cf
.if (taps == 28)
xtapp inn vcmi bench_taps
xtapn inp vcmi bench_taps
.elseif (taps == 1)
xtapp inn vcmi cap_cmim w=4u l=4u
xtapn inp vcmi cap_cmim w=4u l=4u
.endif
.if (reset == 1)
xmuxp yp bench_muxopen
xmuxn yn bench_muxopen
xrep inp vcmi 0 rppd w=1u l=3.6u
xren inn vcmi 0 rppd w=1u l=3.6u
xrd yp yn 0 rppd w=1u l=11.3u
.else
xmuxp yp bench_mux
xmuxn yn bench_mux
xholdp inp vcmi bench_hold
xholdn inn vcmi bench_hold
.endif
.ends bench_path

* configurations: supplies and references, CK1 CK1B CK2 CK2B, taps, reset
xn1 VDDA vcmi0 vcmo0 ck1h ck1l ck2l ck2h bench_path taps=28
xn2 VDDA vcmi0 vcmo0 ck1l ck1h ck2h ck2l bench_path taps=28
xu1 VDDA vcmi0 vcmo0 ck1h ck1l ck2l ck2h bench_path taps=1
xu2 VDDA vcmi0 vcmo0 ck1l ck1h ck2h ck2l bench_path taps=1
xz1 VDDA vcmi0 vcmo0 ck1h ck1l ck2l ck2h bench_path taps=0
xz2 VDDA vcmi0 vcmo0 ck1l ck1h ck2h ck2l bench_path taps=0
xr1 VDDA vcmi0 vcmo0 ck1h ck1l ck2l ck2h bench_path taps=0 reset=1
xr2 VDDA vcmi0 vcmo0 ck1l ck1h ck2h ck2l bench_path taps=0 reset=1
xlo VDDA vcmi0 vlow0 ck1h ck1l ck2l ck2h bench_path taps=28
xhi VDDA vcmi0 vhigh0 ck1h ck1l ck2l ck2h bench_path taps=28

* check c: differential injection on a known loop, T = g Z(out) / (1 + s R3 C3)
vtpc outpc ypc dc 0 ac 0
vtnc outnc ync dc 0 ac 0
itpc 0 outpc dc 0 ac 0
itnc 0 outnc dc 0 ac 0
gpc outpc 0 wpc 0 2m
gnc outnc 0 wnc 0 2m
r1pc outpc 0 100k
r1nc outnc 0 100k
c1pc outpc 0 1p
c1nc outnc 0 1p
c2pc ypc 0 0.5p
c2nc ync 0 0.5p
r3pc ypc wpc 1k
r3nc ync wnc 1k
c3pc wpc 0 1p
c3nc wnc 0 1p

* check q: common-mode split on a known loop through a capacitive node like cmc
gq outq 0 ctlq 0 2m
roq outq 0 200k
coq outq 0 1.6p
csq outq cmcq 0.2p
cgq cmcq 0 0.2p
rgq cmcq ctlq 2k
ctq ctlq 0 0.5p
rbq cmcq 0 1e12
icmq 0 cmcq dc 0 ac 0
itq 0 outq dc 0 ac 0

.control
set num_threads=1

* 1 Tohm from every node to ground, without which gmin stepping fails in some corners
option rshunt=1e12

let fails = 0
let opbad = 0

op

* each copy must sit at a DC solution, since a failed operating point silently becomes a
* transient one
foreach k n1 u1 z1 r1 n2 u2 z2 r2 lo hi
  let d = abs(v(x{$k}.cmcset) - v(x{$k}.xota.cmc))
  if d > 1e-3
    let const.opbad = const.opbad + 1
    echo ota_loop: copy $k is not at a DC solution at cmc
  end
end
foreach k n1 u1 z1 n2 u2 z2 lo hi
  let d = abs(v(x{$k}.inp) - v(x{$k}.vcmi))
  if d > 1e-3
    let const.opbad = const.opbad + 1
    echo ota_loop: copy $k is not at a DC solution at its summing nodes
  end
end
let olo = (v(xlo.outp) + v(xlo.outn)) / 2
let ohi = (v(xhi.outp) + v(xhi.outn)) / 2
if abs(olo - 0.30) > 0.03
  let const.fails = const.fails + 1
  echo ota_loop: the outputs of copy lo are not near 0.30 V
end
if abs(ohi - 0.80) > 0.03
  let const.fails = const.fails + 1
  echo ota_loop: the outputs of copy hi are not near 0.80 V
end
let isup = i(v.xn1.vsup) * 1e6
let ibias = i(v.xn1.vbsup) * 1e6
let cmc = v(xn1.xota.cmc)
let vbcm = v(xn1.vbcm)
let ocmerr = ((v(xn1.outp) + v(xn1.outn)) / 2 - v(xn1.vcmo)) * 1e3
set opplot = "$curplot"

* differential, voltage injection
foreach k n1 u1 z1 n2 u2 z2 lo hi
  alter v.x{$k}.vtp acmag = 1
  alter v.x{$k}.vtn acmag = 1
  alter v.x{$k}.vtn acphase = 180
end
alter vtpc acmag = 1
alter vtnc acmag = 1
alter vtnc acphase = 180
ac dec 20 1k 10g
set vplot = "$curplot"
foreach k n1 u1 z1 n2 u2 z2 lo hi
  let tv$k = -(v(x{$k}.outp) - v(x{$k}.outn)) / (v(x{$k}.yp) - v(x{$k}.yn))
  let a$k = (v(x{$k}.outp) - v(x{$k}.outn)) / (v(x{$k}.inp) - v(x{$k}.inn))
end
let tvc = -(v(outpc) - v(outnc)) / (v(ypc) - v(ync))
let ipn1 = i(v.xn1.vtp) - i(v.xn1.vtn)
let vxn1 = v(xn1.outp) - v(xn1.outn)
let vin1 = v(xn1.inp) - v(xn1.inn)
foreach k n1 u1 z1 n2 u2 z2 lo hi
  alter v.x{$k}.vtp acmag = 0
  alter v.x{$k}.vtn acmag = 0
end
alter vtpc acmag = 0
alter vtnc acmag = 0

* differential, current injection
foreach k n1 u1 z1 n2 u2 z2
  alter i.x{$k}.itp acmag = 1
  alter i.x{$k}.itn acmag = 1
  alter i.x{$k}.itn acphase = 180
end
alter itpc acmag = 1
alter itnc acmag = 1
alter itnc acphase = 180
ac dec 20 1k 10g
set iplot = "$curplot"
foreach k n1 u1 z1 n2 u2 z2
  let ii = i(v.x{$k}.vtp) - i(v.x{$k}.vtn)
  let ti = (2 - ii) / ii
  let tv = {$vplot}.tv$k
  let t$k = (tv * ti - 1) / (tv + ti + 2)
end
let ii = i(vtpc) - i(vtnc)
let ti = (2 - ii) / ii
let tv = {$vplot}.tvc
let tc = (tv * ti - 1) / (tv + ti + 2)
foreach k n1 u1 z1 n2 u2 z2 c
  let mag$k = db(t$k)
  let ph$k = 180 + 180 / pi * cph(t$k)
  let ugf$k = -1
  let pm$k = -999
  meas ac ugf$k when mag$k=0 fall=last > /dev/null
  meas ac pm$k find ph$k at=ugf$k > /dev/null
  if ugf$k < 0
    let const.fails = const.fails + 1
    echo ota_loop: no differential unity-gain crossing in copy $k
  end
end

* gains at 1 kHz; transconductance at 1 MHz from the two injections, with the OTA output
* current i = gm vin - y vout in both
let loopdb = db(tn1[0])
let adcn = db({$vplot}.an1[0])
let adclo = db({$vplot}.alo[0])
let adchi = db({$vplot}.ahi[0])
let polarity = real({$vplot}.an1[0])
let i1 = {$vplot}.ipn1
let x1 = {$vplot}.vxn1
let e1 = {$vplot}.vin1
let i2 = i(v.xn1.vtp) - i(v.xn1.vtn) - 2
let x2 = v(xn1.outp) - v(xn1.outn)
let e2 = v(xn1.inp) - v(xn1.inn)
let gmv = (i1 * x2 - i2 * x1) / (e1 * x2 - e2 * x1)
let gm = real(gmv[60]) * 1e3

* check c against its exact loop gain
let s = j(2 * pi * frequency)
let zo = 1 / (1 / 100e3 + s * 1e-12 + s * 0.5e-12 + 1 / (1e3 + 1 / (s * 1e-12)))
let te = 2e-3 * zo / (1 + s * 1e3 * 1e-12)
let mage = db(te)
let phe = 180 + 180 / pi * cph(te)
let ugfe = -1
let pme = 999
meas ac ugfe when mage=0 fall=last > /dev/null
meas ac pme find phe at=ugfe > /dev/null
let chkdm = pmc - pme

foreach k n1 u1 z1 n2 u2 z2
  alter i.x{$k}.itp acmag = 0
  alter i.x{$k}.itn acmag = 0
end
alter itpc acmag = 0
alter itnc acmag = 0

* common mode, forward gain from cmc to the outputs, current into cmc
foreach k n1 u1 z1 r1 n2 u2 z2 r2
  alter i.x{$k}.icm acmag = 1
end
alter icmq acmag = 1
ac dec 20 1k 10g
set aplot = "$curplot"
foreach k n1 u1 z1 r1 n2 u2 z2 r2
  let ca$k = (v(x{$k}.outp) + v(x{$k}.outn)) / 2 / v(x{$k}.xota.cmc)
end
let caq = v(outq) / v(cmcq)
foreach k n1 u1 z1 r1 n2 u2 z2 r2
  alter i.x{$k}.icm acmag = 0
end
alter icmq acmag = 0

* common mode, feedback gain from the outputs to cmc, current into both outputs
foreach k n1 u1 z1 r1 n2 u2 z2 r2
  alter i.x{$k}.itp acmag = 1
  alter i.x{$k}.itn acmag = 1
  alter i.x{$k}.itn acphase = 0
end
alter itq acmag = 1
ac dec 20 1k 10g
foreach k n1 u1 z1 r1 n2 u2 z2 r2
  let cb$k = v(x{$k}.xota.cmc) / ((v(x{$k}.outp) + v(x{$k}.outn)) / 2)
end
let cbq = v(cmcq) / v(outq)
foreach k n1 u1 z1 r1 n2 u2 z2 r2 q
  let tc$k = -{$aplot}.ca$k * cb$k
  let cmag$k = db(tc$k)
  let cph$k = 180 + 180 / pi * cph(tc$k)
  let cugf$k = -1
  let cpm$k = -999
  meas ac cugf$k when cmag$k=0 fall=last > /dev/null
  meas ac cpm$k find cph$k at=cugf$k > /dev/null
  if cugf$k < 0
    let const.fails = const.fails + 1
    echo ota_loop: no common-mode unity-gain crossing in copy $k
  end
end

* check q against its exact return ratio
let s = j(2 * pi * frequency)
let yg = s * 0.2e-12 + 1 / (2e3 + 1 / (s * 0.5e-12))
let ys = s * 0.2e-12
let zo = 1 / (1 / 200e3 + s * 1.6e-12 + 1 / (1 / ys + 1 / yg))
let te = 2e-3 * zo * ys / (ys + yg) / (1 + s * 2e3 * 0.5e-12)
let mage = db(te)
let phe = 180 + 180 / pi * cph(te)
let ugfe = -1
let pme = 999
meas ac ugfe when mage=0 fall=last > /dev/null
meas ac pme find phe at=ugfe > /dev/null
let chkcm = cpmq - pme

* worst over the two CMFB phases
foreach k n1 u1 z1 n2 u2 z2
  let pm$k = {$iplot}.pm$k
  let ugf$k = {$iplot}.ugf$k
end
let chkdm = {$iplot}.chkdm
let polarity = {$iplot}.polarity
let pm_n = pmn1
let pm_u = pmu1
let pm_z = pmz1
let ugf_n = ugfn1
let ugf_u = ugfu1
let ugf_z = ugfz1
if pmn2 < pm_n
  let pm_n = pmn2
end
if pmu2 < pm_u
  let pm_u = pmu2
end
if pmz2 < pm_z
  let pm_z = pmz2
end
if ugfn2 < ugf_n
  let ugf_n = ugfn2
end
if ugfu2 < ugf_u
  let ugf_u = ugfu2
end
if ugfz2 < ugf_z
  let ugf_z = ugfz2
end
let cpm_n = cpmn1
let cpm_u = cpmu1
let cpm_z = cpmz1
let cpm_r = cpmr1
let cugf_n = cugfn1
if cpmn2 < cpm_n
  let cpm_n = cpmn2
end
if cpmu2 < cpm_u
  let cpm_u = cpmu2
end
if cpmz2 < cpm_z
  let cpm_z = cpmz2
end
if cpmr2 < cpm_r
  let cpm_r = cpmr2
end
if cugfn2 < cugf_n
  let cugf_n = cugfn2
end

* a method that misses its known answer by more than 2 degrees, an operating point that is
* no DC solution, or the wrong sign voids the margins
let fails = const.fails + const.opbad
let void = const.opbad
if abs(chkdm) > 2
  let fails = fails + 1
  let void = 1
  echo ota_loop: the differential injection misses check c by more than 2 degrees
end
if abs(chkcm) > 2
  let fails = fails + 1
  let void = 1
  echo ota_loop: the common-mode split misses check q by more than 2 degrees
end
if polarity < 0
  let fails = fails + 1
  let void = 1
  echo ota_loop: OUTP falls when INP rises
end
if void > 0
  let pm_n = -999
  let cpm_n = -999
end

let pmw = pm_n
if pm_u < pmw
  let pmw = pm_u
end
if pm_z < pmw
  let pmw = pm_z
end
let cpmw = cpm_n
if cpm_u < cpmw
  let cpmw = cpm_u
end
if cpm_z < cpmw
  let cpmw = cpm_z
end
if cpm_r < cpmw
  let cpmw = cpm_r
end
let ugf_n = ugf_n / 1e6
let ugf_u = ugf_u / 1e6
let ugf_z = ugf_z / 1e6
let cugf_n = cugf_n / 1e6
let loopdb = {$iplot}.loopdb
let adcn = {$iplot}.adcn
let adclo = {$iplot}.adclo
let adchi = {$iplot}.adchi
let gm = {$iplot}.gm
let isup = {$opplot}.isup
let ibias = {$opplot}.ibias
let cmc = {$opplot}.cmc
let vbcm = {$opplot}.vbcm
let ocmerr = {$opplot}.ocmerr

echo phase_margin_deg = $&pmw
echo cm_phase_margin_deg = $&cpmw
echo pm_normal_deg = $&pm_n
echo pm_unit_tap_deg = $&pm_u
echo pm_no_tap_deg = $&pm_z
echo cm_pm_normal_deg = $&cpm_n
echo cm_pm_unit_tap_deg = $&cpm_u
echo cm_pm_no_tap_deg = $&cpm_z
echo cm_pm_reset_deg = $&cpm_r
echo ugf_mhz = $&ugf_n
echo ugf_unit_tap_mhz = $&ugf_u
echo ugf_no_tap_mhz = $&ugf_z
echo cm_ugf_mhz = $&cugf_n
echo loop_gain_db = $&loopdb
echo dc_gain_db = $&adcn
echo gain_db_out0p30 = $&adclo
echo gain_db_out0p55 = $&adcn
echo gain_db_out0p80 = $&adchi
echo gm_ms = $&gm
echo ota_supply_ua = $&isup
echo bias_supply_ua = $&ibias
echo cmc_v = $&cmc
echo vbcm_v = $&vbcm
echo out_cm_error_mv = $&ocmerr
echo check_dm_error_deg = $&chkdm
echo check_cm_error_deg = $&chkcm
echo measure_failures = $&fails

* CPU time of this ngspice process from /proc, in clock ticks of 10 ms
set noglob
shell cut -d " " -f 14,15 /proc/$$/stat | tr " " "+" | xargs -I T echo "scale=2;(T)/100" | bc | sed s/^[.]/0./ | xargs -I C echo cpu_s EQ C | sed s/EQ/=/
unset noglob
.endc

.end
