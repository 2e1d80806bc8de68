model block: thermal noise of a kit rppd against 4kTR
.include path.spice

* One rppd of the cmref's VCMO sense size (0.5 um x 393 um, about 200 kohm) and an ideal
* 200 kohm resistor, each fed by a current source, so that the noise at each node is
* 4kT Re(Z) by Nyquist. The ideal resistor gives 4kT at the run's temperature. The ratio of
* the two is 1 when the kit's poly resistor makes its thermal noise in .noise.
vdd vdda 0 {vdd}
ipoly 0 poly dc 0 ac 1
xpoly poly 0 0 rppd w=0.5u l=393u
iideal 0 ideal dc 0 ac 1
rideal ideal 0 200k

* known answer of the integrated noise that the transfer and reset decks read: 10 kohm and
* 1 pF give kT/C over the same frequencies and points
iint 0 int dc 0 ac 1
rint int 0 10k
cint int 0 1p

.control
set num_threads=1
* KLU gives wrong .noise results here, so this deck uses the sparse solver
option sparse
op
ac lin 1 100k 100k
let rpoly = real(v(poly))
let rideal = real(v(ideal))
noise v(poly) ipoly dec 1 100k 1meg
setplot noise1
let spoly = onoise_spectrum[0]^2
noise v(ideal) iideal dec 1 100k 1meg
setplot noise3
let sideal = onoise_spectrum[0]^2
let ratio = (noise1.spoly / ac1.rpoly) / (sideal / ac1.rideal)
let fourkt = sideal / ac1.rideal
let rpoly = ac1.rpoly
echo rppd_resistance_ohm = $&rpoly
echo rppd_noise_ratio = $&ratio
echo four_kt_j = $&fourkt
noise v(int) iint dec 10 1k 10g
let integral = onoise_total^2 / (noise3.sideal / ac1.rideal / 4 / 1e-12)
echo noise_integral_ratio = $&integral
.endc
.end
