# beltim

beltim is a second-order switched-capacitor delta-sigma modulator for the precision ADC of a microcontroller, on IHP SG13G2 with sg13_hv devices (VDDA 3.0 to 3.6 V, -40 to 125 C). Two interleaved paths, A and B, run from one 5 MHz clock and sample the input on alternate clock edges. Together they form one 10 MS/s modulator with an oversampling ratio of 50 in a 100 kHz band, while no integrator is clocked faster than 5 MHz. The paths are derived by block digital filtering, and a cross-coupling coefficient k = 15/16 (15 of 16 unit capacitors) keeps the integrators' offsets from accumulating.

Every block is hand-written SPICE on the kit's devices, in `spice/`, one block a file, with the reason for each size beside the device. Benches are plain ngspice decks in `benches/`, and their measurements are Python scripts beside them.

## Block diagram

```
            +------------------------------+        +---------+
INP, INN -->| int1_pair                    |--x1A-->| int2 A  |--x2A--> comparator A --> DA
VREFP/N  -->|  path A, path B: Cs1, cross  |--x1B-->| int2 B  |--x2B--> comparator B --> DB
VCM      -->|  input, cross DAC, resonator,|<--x2---|         |            |
            |  one OTA each                |<--DA, DB (DAC selection)------+
            +------------------------------+        +---------+
CLK   --> clkgen --> p1, p2, early phases p1e, p2e, complements, strobes sa, sb
IBIAS --> bias   --> vbn, vbnc, vbpc, vbp to the four OTAs
```

Phase 1 is CLK high and phase 2 is CLK low. Path A holds in phase 1 and integrates in phase 2, and path B does the opposite. Each integrator adds its own event through noninverting delayed branches and the other path's event, weighted by k, through inverting nondelayed branches. The loop coefficients are a1 = 0.25, c = 0.5, b2 = 0.25 and a resonator g = 0.003.

| block | file | content |
| --- | --- | --- |
| ota | spice/ota.spice | NMOS-input folded cascode, switched-capacitor CMFB, 0.25 pF fixed load per side, four instances |
| bias | spice/bias.spice | four bias voltages from the 10 uA IBIAS |
| int1_pair | spice/int1_pair.spice | both first-stage integrators, Cs1 = 0.5 pF as 16 units, 15-unit cross capacitors, Cf1 = 2 pF |
| int2 | spice/int2.spice | second-stage integrator, Cf2 = 0.5 pF, two instances |
| comparator | spice/comparator.spice | StrongARM with a NAND SR latch, two instances |
| clkgen | spice/clkgen.spice | non-overlapping phases, early phases, strobes and drivers |
| tgate, dacsel | spice/tgate.spice, spice/dacsel.spice | transmission gate, and the gates that select VREFP or VREFN |
| beltim | spice/beltim.spice | the top level |

## Ports

| port | direction | value |
| --- | --- | --- |
| VDDA, VSSA | supply | 3.0 to 3.6 V, 0 V |
| INP, INN | input | VCM plus and minus half the differential input, 1 V differential peak at full scale, through 1 kOhm each |
| VREFP, VREFN | input | VCM + 0.5 V and VCM - 0.5 V |
| VCM | input | 1.5 V |
| IBIAS | input | 10 uA into the pin |
| CLK | input | 5 MHz, 0 to VDDA, 50% duty cycle |
| DA, DB | output | path bits at VDDA levels. DA changes just after the rising CLK edge and is taken on the falling edge, DB the reverse. The pair is read in the order A then B |

VCM, the references and the input must not rise ahead of VDDA, because the switches' junctions conduct into an unpowered VDDA.

## Results

RESULTS

## Running it

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of `signoff/beltim.toml` against the locked limits in `signoff/beltim.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
| --- | --- |
| `make run` | the 200-clock modulator at typical, printing its figures (about 20 minutes on one core) |
| `make test` | the pytest cases, then `signoff run signoff/beltim.toml`, which is what CI runs (`.ci/run`) |
| `make sim BENCH=ota_ac CORNER=ss_hot` | one bench at one corner while designing |

`make run` and `make test` install the Python packages they need. Each run leaves its decks, logs and data under `build/signoff/`.

## Status

Built: every analog block as transistors, the whole modulator, and the benches for every transistor row. Not built yet: the behavioural model, the sinc3 decimator, the drawn int1_pair with its extraction, the datasheet and three of the planted faults. `signoff/pending` lists each of them and every row that is not met, with its reason. The design review of the plan and the cases that cover it are in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.
