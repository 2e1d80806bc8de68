nitfir2 logic phases and gaps

.include $ROOT/build/logic/nitfir2_logic.spice

.param tclk = {1/54e6}

* supply and pins
Vddd VDDD 0 {vddd}

* CLK54 through 50 ohm, 0.2 ns edges, first rising edge at 5 ns
Vclk clk_source 0 pulse(0 {vddd} 5n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Rclk clk_source CLK54 50

* RST_N released half a period after the second rising edge
Vrst rst_source 0 pwl(0 0 {5.1n + 1.5*tclk} 0 {5.3n + 1.5*tclk} {vddd})
Rrst rst_source RST_N 50

* normal mode
Vte te_source 0 0
Rte te_source TE 1k
Vsel sel_source 0 0
Rsel0 sel_source SEL0 1k
Rsel1 sel_source SEL1 1k
Rsel2 sel_source SEL2 1k

Xlogic CLK54 RST_N TE SEL0 SEL1 SEL2 DACCLK
+ SE_A0 SE_A1 SE_A2 SE_A3 SD_A0 SD_A1 SD_A2 SD_A3 SDB_A0 SDB_A1 SDB_A2 SDB_A3
+ TR_A0 TR_A1 TR_A2 TR_A3 TR_A4 TR_A5 TR_A6 TR_A7 TR_A8 TR_A9 TR_A10 TR_A11 TR_A12 TR_A13 TR_A14 TR_A15
+ XD_A XDB_A RE_A RD_A RDB_A MX_A MXB_A
+ SE_B0 SE_B1 SE_B2 SE_B3 SD_B0 SD_B1 SD_B2 SD_B3 SDB_B0 SDB_B1 SDB_B2 SDB_B3
+ TR_B0 TR_B1 TR_B2 TR_B3 TR_B4 TR_B5 TR_B6 TR_B7 TR_B8 TR_B9 TR_B10 TR_B11 TR_B12 TR_B13 TR_B14 TR_B15
+ XD_B XDB_B RE_B RD_B RDB_B MX_B MXB_B
+ CK1 CK1B CK2 CK2B CMR CMRB VDDD VSS nitfir2_logic
Vss VSS 0 0

* Gate loads of the switches that each line drives, at about 1.34 fF/um for
* NMOS and 1.07 fF/um for PMOS, plus a few fF of wire. Top plates 13 um.
CSE_A0 SE_A0 0 22f
CSE_A1 SE_A1 0 22f
CSE_A2 SE_A2 0 22f
CSE_A3 SE_A3 0 22f
CSE_B0 SE_B0 0 22f
CSE_B1 SE_B1 0 22f
CSE_B2 SE_B2 0 22f
CSE_B3 SE_B3 0 22f

* input switches, 44 um N and 88 um P a bank
CSD_A0 SD_A0 0 65f
CSD_A1 SD_A1 0 65f
CSD_A2 SD_A2 0 65f
CSD_A3 SD_A3 0 65f
CSD_B0 SD_B0 0 65f
CSD_B1 SD_B1 0 65f
CSD_B2 SD_B2 0 65f
CSD_B3 SD_B3 0 65f
CSDB_A0 SDB_A0 0 100f
CSDB_A1 SDB_A1 0 100f
CSDB_A2 SDB_A2 0 100f
CSDB_A3 SDB_A3 0 100f
CSDB_B0 SDB_B0 0 100f
CSDB_B1 SDB_B1 0 100f
CSDB_B2 SDB_B2 0 100f
CSDB_B3 SDB_B3 0 100f

* transfer switches, 1, 3, 8 and 1 um on nodes 0 to 3
CTR_A0 TR_A0 0 5f
CTR_A1 TR_A1 0 7f
CTR_A2 TR_A2 0 14f
CTR_A3 TR_A3 0 5f
CTR_A4 TR_A4 0 5f
CTR_A5 TR_A5 0 7f
CTR_A6 TR_A6 0 14f
CTR_A7 TR_A7 0 5f
CTR_A8 TR_A8 0 5f
CTR_A9 TR_A9 0 7f
CTR_A10 TR_A10 0 14f
CTR_A11 TR_A11 0 5f
CTR_A12 TR_A12 0 5f
CTR_A13 TR_A13 0 7f
CTR_A14 TR_A14 0 14f
CTR_A15 TR_A15 0 5f
CTR_B0 TR_B0 0 5f
CTR_B1 TR_B1 0 7f
CTR_B2 TR_B2 0 14f
CTR_B3 TR_B3 0 5f
CTR_B4 TR_B4 0 5f
CTR_B5 TR_B5 0 7f
CTR_B6 TR_B6 0 14f
CTR_B7 TR_B7 0 5f
CTR_B8 TR_B8 0 5f
CTR_B9 TR_B9 0 7f
CTR_B10 TR_B10 0 14f
CTR_B11 TR_B11 0 5f
CTR_B12 TR_B12 0 5f
CTR_B13 TR_B13 0 7f
CTR_B14 TR_B14 0 14f
CTR_B15 TR_B15 0 5f

* bottom-plate shorts of four banks, 88 um N and 176 um P
CXD_A XD_A 0 130f
CXDB_A XDB_A 0 200f
CXD_B XD_B 0 130f
CXDB_B XDB_B 0 200f

* summing-node reset 32 um, output short 33 um N and 66 um P
CRE_A RE_A 0 45f
CRD_A RD_A 0 50f
CRDB_A RDB_A 0 77f
CRE_B RE_B 0 45f
CRD_B RD_B 0 50f
CRDB_B RDB_B 0 77f

* multiplexer, 260 um N and 520 um P a path
CMX_A MX_A 0 370f
CMXB_A MXB_A 0 580f
CMX_B MX_B 0 370f
CMXB_B MXB_B 0 580f

* CMFB switches of two OTAs, and the DAC's clock input with its wire
CCK1 CK1 0 15f
CCK1B CK1B 0 15f
CCK2 CK2 0 15f
CCK2B CK2B 0 15f
CDACCLK DACCLK 0 50f

* CMFB reset switches of two OTAs, 34 um N and 64 um P each
CCMR CMR 0 100f
CCMRB CMRB 0 150f

.control
set num_threads=1
save CLK54 DACCLK VDDD CK1 CK1B CK2 CK2B
save SE_A0 SE_A1 SE_A2 SE_A3 SD_A0 SD_A1 SD_A2 SD_A3 SDB_A0 SDB_A1 SDB_A2 SDB_A3
save TR_A0 TR_A1 TR_A2 TR_A3 TR_A4 TR_A5 TR_A6 TR_A7 TR_A8 TR_A9 TR_A10 TR_A11 TR_A12 TR_A13 TR_A14 TR_A15
save XD_A XDB_A RE_A RD_A RDB_A MX_A MXB_A
save SE_B0 SE_B1 SE_B2 SE_B3 SD_B0 SD_B1 SD_B2 SD_B3 SDB_B0 SDB_B1 SDB_B2 SDB_B3
save TR_B0 TR_B1 TR_B2 TR_B3 TR_B4 TR_B5 TR_B6 TR_B7 TR_B8 TR_B9 TR_B10 TR_B11 TR_B12 TR_B13 TR_B14 TR_B15
save XD_B XDB_B RE_B RD_B RDB_B MX_B MXB_B
tran 0.1n 300n
rusage traniter tranpoints

let vdd = v(VDDD)[0]
let vth = vdd/2
let tclk = 1/54e6
let trelease = 5.2e-9 + 1.5*tclk

* first P1: the CLK54 edge under DACCLK's first rise
meas tran t_dacclk when v(DACCLK)=$&vth rise=1
let tw = t_dacclk - 2e-9
meas tran t_p1 when v(CLK54)=$&vth rise=1 td=$&tw
let p1_start_ns = t_p1*1e9
let p1_start_edge = floor((t_p1 - trelease)/tclk) + 1
let dacclk_delay_ns = (t_dacclk - t_p1)*1e9
print p1_start_ns p1_start_edge dacclk_delay_ns

* Reset state. From the operating point to the first P1 edge every switch line
* stays within a tenth of the supply of its level: all banks sampling, summing
* nodes, output shorts and multiplexers on, CK1 on and CK2 off, the rest off.
* A line counts only once it has been read.
let before_p1 = time lt t_p1
let reset_lines = 0
let reset_op_errors = 0
let reset_errors = 0
foreach line SE_A0 SE_A1 SE_A2 SE_A3 SD_A0 SD_A1 SD_A2 SD_A3 XDB_A RE_A RD_A MX_A SE_B0 SE_B1 SE_B2 SE_B3 SD_B0 SD_B1 SD_B2 SD_B3 XDB_B RE_B RD_B MX_B CK1 CK2B
  let reset_op_errors = reset_op_errors + (v($line)[0] lt 0.9*vdd)
  let reset_errors = reset_errors + (vecmin(v($line) + 10*(1 - before_p1)) lt 0.9*vdd)
  let reset_lines = reset_lines + 1 + 0*v($line)[0]
end
foreach line SDB_A0 SDB_A1 SDB_A2 SDB_A3 TR_A0 TR_A1 TR_A2 TR_A3 TR_A4 TR_A5 TR_A6 TR_A7 TR_A8 TR_A9 TR_A10 TR_A11 TR_A12 TR_A13 TR_A14 TR_A15 XD_A RDB_A MXB_A SDB_B0 SDB_B1 SDB_B2 SDB_B3 TR_B0 TR_B1 TR_B2 TR_B3 TR_B4 TR_B5 TR_B6 TR_B7 TR_B8 TR_B9 TR_B10 TR_B11 TR_B12 TR_B13 TR_B14 TR_B15 XD_B RDB_B MXB_B CK1B CK2 DACCLK
  let reset_op_errors = reset_op_errors + (v($line)[0] gt 0.1*vdd)
  let reset_errors = reset_errors + (vecmax(v($line) - 10*(1 - before_p1)) gt 0.1*vdd)
  let reset_lines = reset_lines + 1 + 0*v($line)[0]
end
print reset_lines reset_op_errors reset_errors

* The latest and earliest of two times. A transmission gate is off at the later
* and on at the earlier of its edges. Every time and figure below is set once, so a
* measure that fails leaves the figures that use it unset instead of stale.
define later(x, y) (x + y + abs(x - y))/2
define sooner(x, y) (x + y - abs(x - y))/2

* Third period, P1 to P2. The lines of P1 go off: path A's sampling lines of
* bank 2 and its reset, path B's transfer lines, bottom-plate short and
* multiplexer, and CK1.
let tw = t_p1 + 5*tclk - 3e-9
meas tran se_a2_fall when v(SE_A2)=$&vth fall=1 td=$&tw
meas tran sd_a2_fall when v(SD_A2)=$&vth fall=1 td=$&tw
meas tran sdb_a2_rise when v(SDB_A2)=$&vth rise=1 td=$&tw
meas tran re_a_fall when v(RE_A)=$&vth fall=1 td=$&tw
meas tran rd_a_fall when v(RD_A)=$&vth fall=1 td=$&tw
meas tran rdb_a_rise when v(RDB_A)=$&vth rise=1 td=$&tw
meas tran tr_b2_fall when v(TR_B2)=$&vth fall=1 td=$&tw
meas tran tr_b4_fall when v(TR_B4)=$&vth fall=1 td=$&tw
meas tran tr_b11_fall when v(TR_B11)=$&vth fall=1 td=$&tw
meas tran tr_b13_fall when v(TR_B13)=$&vth fall=1 td=$&tw
meas tran xd_b_fall when v(XD_B)=$&vth fall=1 td=$&tw
meas tran xdb_b_rise when v(XDB_B)=$&vth rise=1 td=$&tw
meas tran mx_b_fall when v(MX_B)=$&vth fall=1 td=$&tw
meas tran mxb_b_rise when v(MXB_B)=$&vth rise=1 td=$&tw
meas tran ck1_fall when v(CK1)=$&vth fall=1 td=$&tw
meas tran ck1b_rise when v(CK1B)=$&vth rise=1 td=$&tw
let sd_a_off = later(sd_a2_fall, sdb_a2_rise)
let rd_a_off = later(rd_a_fall, rdb_a_rise)
let xd_b_off = later(xd_b_fall, xdb_b_rise)
let mx_b_off = later(mx_b_fall, mxb_b_rise)
let ck1_off = later(ck1_fall, ck1b_rise)
let tr_b_off = later(later(tr_b2_fall, tr_b4_fall), later(tr_b11_fall, tr_b13_fall))

* and the lines of P2 come on: path B samples bank 2, path A transfers
meas tran se_b2_rise when v(SE_B2)=$&vth rise=1 td=$&tw
meas tran sd_b2_rise when v(SD_B2)=$&vth rise=1 td=$&tw
meas tran sdb_b2_fall when v(SDB_B2)=$&vth fall=1 td=$&tw
meas tran re_b_rise when v(RE_B)=$&vth rise=1 td=$&tw
meas tran rd_b_rise when v(RD_B)=$&vth rise=1 td=$&tw
meas tran rdb_b_fall when v(RDB_B)=$&vth fall=1 td=$&tw
meas tran tr_a2_rise when v(TR_A2)=$&vth rise=1 td=$&tw
meas tran tr_a5_rise when v(TR_A5)=$&vth rise=1 td=$&tw
meas tran tr_a8_rise when v(TR_A8)=$&vth rise=1 td=$&tw
meas tran tr_a15_rise when v(TR_A15)=$&vth rise=1 td=$&tw
meas tran xd_a_rise when v(XD_A)=$&vth rise=1 td=$&tw
meas tran xdb_a_fall when v(XDB_A)=$&vth fall=1 td=$&tw
meas tran mx_a_rise when v(MX_A)=$&vth rise=1 td=$&tw
meas tran mxb_a_fall when v(MXB_A)=$&vth fall=1 td=$&tw
meas tran ck2_rise when v(CK2)=$&vth rise=1 td=$&tw
meas tran ck2b_fall when v(CK2B)=$&vth fall=1 td=$&tw
let sd_b_on = sooner(sd_b2_rise, sdb_b2_fall)
let rd_b_on = sooner(rd_b_rise, rdb_b_fall)
let xd_a_on = sooner(xd_a_rise, xdb_a_fall)
let mx_a_on = sooner(mx_a_rise, mxb_a_fall)
let ck2_on = sooner(ck2_rise, ck2b_fall)
let tr_a_on = sooner(sooner(tr_a2_rise, tr_a5_rise), sooner(tr_a8_rise, tr_a15_rise))

* last delayed line off, first and last early line on, last line off, first line on
let delayed_off1 = later(later(sd_a_off, rd_a_off), xd_b_off)
let early_on1 = sooner(sooner(sooner(se_b2_rise, tr_a_on), sooner(re_b_rise, mx_a_on)), ck2_on)
let early_on1_last = later(later(later(se_b2_rise, tr_a_on), later(re_b_rise, mx_a_on)), ck2_on)
let delayed_off1_first = sooner(sooner(sd_a_off, rd_a_off), xd_b_off)
let any_off1 = later(delayed_off1, later(later(later(se_a2_fall, re_a_fall), later(tr_b_off, mx_b_off)), ck1_off))
let any_on1 = sooner(early_on1, sooner(sooner(sd_b_on, rd_b_on), xd_a_on))
let lead1 = sooner(sooner(sd_a_off - se_a2_fall, rd_a_off - re_a_fall), xd_b_off - tr_b_off)

* P2 to P1 of the fourth period: path B's sampling of bank 2 and path A's
* transfer end, path A samples bank 3 and path B transfers
let tw = t_p1 + 6*tclk - 3e-9
meas tran se_b2_fall when v(SE_B2)=$&vth fall=1 td=$&tw
meas tran sd_b2_fall when v(SD_B2)=$&vth fall=1 td=$&tw
meas tran sdb_b2_rise when v(SDB_B2)=$&vth rise=1 td=$&tw
meas tran re_b_fall when v(RE_B)=$&vth fall=1 td=$&tw
meas tran rd_b_fall when v(RD_B)=$&vth fall=1 td=$&tw
meas tran rdb_b_rise when v(RDB_B)=$&vth rise=1 td=$&tw
meas tran tr_a2_fall when v(TR_A2)=$&vth fall=1 td=$&tw
meas tran tr_a5_fall when v(TR_A5)=$&vth fall=1 td=$&tw
meas tran tr_a8_fall when v(TR_A8)=$&vth fall=1 td=$&tw
meas tran tr_a15_fall when v(TR_A15)=$&vth fall=1 td=$&tw
meas tran xd_a_fall when v(XD_A)=$&vth fall=1 td=$&tw
meas tran xdb_a_rise when v(XDB_A)=$&vth rise=1 td=$&tw
meas tran mx_a_fall when v(MX_A)=$&vth fall=1 td=$&tw
meas tran mxb_a_rise when v(MXB_A)=$&vth rise=1 td=$&tw
meas tran ck2_fall when v(CK2)=$&vth fall=1 td=$&tw
meas tran ck2b_rise when v(CK2B)=$&vth rise=1 td=$&tw
let sd_b_off = later(sd_b2_fall, sdb_b2_rise)
let rd_b_off = later(rd_b_fall, rdb_b_rise)
let xd_a_off = later(xd_a_fall, xdb_a_rise)
let mx_a_off = later(mx_a_fall, mxb_a_rise)
let ck2_off = later(ck2_fall, ck2b_rise)
let tr_a_off = later(later(tr_a2_fall, tr_a5_fall), later(tr_a8_fall, tr_a15_fall))

meas tran se_a3_rise when v(SE_A3)=$&vth rise=1 td=$&tw
meas tran sd_a3_rise when v(SD_A3)=$&vth rise=1 td=$&tw
meas tran sdb_a3_fall when v(SDB_A3)=$&vth fall=1 td=$&tw
meas tran re_a_rise when v(RE_A)=$&vth rise=1 td=$&tw
meas tran rd_a_rise when v(RD_A)=$&vth rise=1 td=$&tw
meas tran rdb_a_fall when v(RDB_A)=$&vth fall=1 td=$&tw
meas tran tr_b1_rise when v(TR_B1)=$&vth rise=1 td=$&tw
meas tran tr_b6_rise when v(TR_B6)=$&vth rise=1 td=$&tw
meas tran tr_b8_rise when v(TR_B8)=$&vth rise=1 td=$&tw
meas tran tr_b15_rise when v(TR_B15)=$&vth rise=1 td=$&tw
meas tran xd_b_rise when v(XD_B)=$&vth rise=1 td=$&tw
meas tran xdb_b_fall when v(XDB_B)=$&vth fall=1 td=$&tw
meas tran mx_b_rise when v(MX_B)=$&vth rise=1 td=$&tw
meas tran mxb_b_fall when v(MXB_B)=$&vth fall=1 td=$&tw
meas tran ck1_rise when v(CK1)=$&vth rise=1 td=$&tw
meas tran ck1b_fall when v(CK1B)=$&vth fall=1 td=$&tw
let sd_a_on = sooner(sd_a3_rise, sdb_a3_fall)
let rd_a_on = sooner(rd_a_rise, rdb_a_fall)
let xd_b_on = sooner(xd_b_rise, xdb_b_fall)
let mx_b_on = sooner(mx_b_rise, mxb_b_fall)
let ck1_on = sooner(ck1_rise, ck1b_fall)
let tr_b_on = sooner(sooner(tr_b1_rise, tr_b6_rise), sooner(tr_b8_rise, tr_b15_rise))

let delayed_off2 = later(later(sd_b_off, rd_b_off), xd_a_off)
let early_on2 = sooner(sooner(sooner(se_a3_rise, tr_b_on), sooner(re_a_rise, mx_b_on)), ck1_on)
let early_on2_last = later(later(later(se_a3_rise, tr_b_on), later(re_a_rise, mx_b_on)), ck1_on)
let delayed_off2_first = sooner(sooner(sd_b_off, rd_b_off), xd_a_off)
let any_off2 = later(delayed_off2, later(later(later(se_b2_fall, re_b_fall), later(tr_a_off, mx_a_off)), ck2_off))
let any_on2 = sooner(early_on2, sooner(sooner(sd_a_on, rd_a_on), xd_b_on))
let lead2 = sooner(sooner(sd_b_off - se_b2_fall, rd_b_off - re_b_fall), xd_a_off - tr_a_off)

* The shortest gap at each boundary from a delayed line off to an early line on,
* and the longest such dead time. The gap of every line runs from the last line
* of one half off to the first of the next on, and the lead is the shortest time
* by which an early line goes off before the delayed line of its half.
let gap_p1p2_ns = (early_on1 - delayed_off1)*1e9
let gap_p2p1_ns = (early_on2 - delayed_off2)*1e9
let gap_ns = sooner(gap_p1p2_ns, gap_p2p1_ns)
let gap_longest_ns = later(early_on1_last - delayed_off1_first, early_on2_last - delayed_off2_first)*1e9
let gap_every_line_ns = sooner(any_on1 - any_off1, any_on2 - any_off2)*1e9
let early_lead_ns = sooner(lead1, lead2)*1e9
print gap_p1p2_ns gap_p2p1_ns gap_ns gap_longest_ns gap_every_line_ns early_lead_ns

* path B's sampling edge: CLK54 at the end of the third period's P2 to SE_B2 falling
meas tran t_p2_end when v(CLK54)=$&vth rise=1 td=$&tw
let se_b_delay_ns = (se_b2_fall - t_p2_end)*1e9
print se_b_delay_ns

echo
shell sh $ROOT/bench/cpu_time.sh
.endc

.end
