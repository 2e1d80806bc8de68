# VCMO buffer short of source current in reset

## What failed

At ff, 125 C and 1.08 V with wcs passives, a crossing of the corners, the four OTA outputs held at VCMO in reset draw 69 uA out of VCMO. The first VCMO buffer had a fixed PMOS source of about 70 uA and an NMOS sink. Its sink was cut off at 1.1 uA and VCMO sat at 0.403 V in reset, so the outputs started 150 mV low. After the release VCMO overshot to 0.606 V and was still 8.8 mV off 120 ns later, because stage 1 slews its 3.3 pF Miller capacitor with 10 uA. The design review of the buffered references found it with block benches.

## Cause

In reset cmc is held at VBCM, and the OTA's common-mode current at that gate voltage is set by how well the VBCM replica in the bias cell matches the OTA's tail. The replica misses by 7 to 25 uA a side over the corners, and the sign changes. At ff_cold the OTAs push 101 uA into VCMO, at the hot low-supply corner they draw up to 85 uA. A buffer with a fixed source can carry only one sign of that current.

## Fix

The VCMO buffer now has a class-AB output. Stage 1 drives the PMOS source, and a mirror loop makes the NMOS sink current from it, so that the sink falls as the source rises. It idles at 41 to 68 uA and sources or sinks 150 uA. The cmref_loop bench has two more copies of the reset state, one that makes the buffer source 150 uA and one that makes it sink 150 uA, and prints the worst error of VCMO against its sense over the three reset copies.

| Corner | VCMO phase margin | Buffer supply |
|---|---|---|
| tt | 70.5 deg | 121 uA |
| ss_hot | 72.8 deg | 108 uA |
| ss_cold | 91.2 deg | 101 uA |
| ff_cold | 67.4 deg | 144 uA |
| ff, 125 C, 1.08 V, wcs | 63.2 deg | 124 uA |

The tt row is from `signoff sim signoff/nitfir2.toml cmref_loop --corner tt` on the schematic with the extracted OTA, where the worst error of VCMO in reset is 0.84 mV. The other rows come from runs of the same bench in a scratch copy while the buffer was designed, before the worst-error line was added. A scratch bench of the reset load alone read 2.0 mV at the hot low-supply crossing while the buffer sank 150 uA. `make crossings` runs the crossing corners again.

The VBCM replica is unchanged, so the OTAs still carry their common-mode error current in reset. The first CK2 refresh after the release removes the step it leaves.
