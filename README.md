# oshcyc

oshcyc is a 10-bit, 500 kS/s cyclic (algorithmic) ADC IP on IHP SG13G2 for the I/Q
baseband of a low-IF receiver. One flip-around MDAC with two capacitor pairs that
alternate every half-period resolves 1.5 bits a step, and digital correction with one
bit of overlap makes the code from ten decisions. Full scale is 1 V peak-to-peak
differential against a 0.5 V reference, and a 6 MHz clock gives twelve clocks a
conversion. Every device is sg13_lv, from 1.08 V to 1.32 V and from -20 C to 85 C.

```
 vinp/vinn --> mdac_switches <--> capacitor_array (pairs A and B) --+--> outp/outn (residue)
                    |                      |                        |
 vrefp/vrefn ------>+         opamp (folded cascode, class A, SC CMFB)
                    ^                                               |
                    | switch drives           residue or vin (mux)  v
 clk --> clock_phases <-- q/qb -- comparator_hi, comparator_lo (StrongARM)
 track --^     | dec_up, dec_dn
               v
          adc_control (SystemVerilog) --> code[9:0], raw[19:0], valid
 iref --> bias --> op-amp bias, vcmi, vcm, vth_hi, vth_lo (reference ladder)
```

## Use

The project needs the `signoff` command, ngspice 45 with Icarus Verilog's d_cosim
support, Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run of `signoff` that ends in `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` still has open items, which `signoff/pending` lists with
their reasons.

| Command | What it does |
|---|---|
| `make convert` | the main job: one conversion at the typical corner (code 523), whole circuit on transistors with the logic in the loop |
| `make test` | the tests: measurement code, the conversion control in Icarus, the phase-generator checks |
| `make layout` | the drawn MDAC core (op-amp and both capacitor pairs), `build/layout/mdac_core.gds`, from the kit's PCells (KLayout) and gdstk |

`make signoff` runs the whole sign-off, `make tables` regenerates the gm/ID and
inverter tables in `python/oshcyc/tables/`, and `make picture` redraws
`doc/mdac_core.png`. Outside CI, `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges (`signoff/crossings/oshcyc_crossings.toml`),
`make mismatch` runs the residue and conversion benches with fixed-seed mismatch at
typical, and `make records` prints their tables for `doc/verification.rst`. The layout also needs KLayout and gdstk. `.ci/run` installs what the project uses,
runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: bias, opamp, capacitor_array, mdac_switches, comparator, clock_phases, and the levels mdac_core, mdac and adc |
| `rtl/` | adc_control.sv, the conversion control |
| `benches/` | plain ngspice decks of the loop, noise, comparator and phase-generator benches |
| `python/oshcyc/` | the command benches (convert, power, residue, settling, startup), the measurements, the gm/ID tables and their generator |
| `layout/` | the gdstk script of the MDAC core, the KLayout scripts of its device cells and its picture |
| `signoff/` | the sign-off configurations (the converter, and the drawn MDAC core), the locked limits and the pending list |
| `doc/` | design review, timing, verification record and design failures |
| `tests/` | pytest tests and the Icarus testbench of the conversion control |

## Results

Every figure below comes from the schematic, from the CI run of `.ci/run` in a fresh
clone on 2026-12-23, which ended `SIGNOFF OPEN`. That run predates the drawn MDAC core,
which `signoff/oshcyc.toml` now simulates as extracted, and the table has not
been remade since. The layout and its figures are in `doc/layout.rst`. The worst value
over the row's corners is given with the corner that set it.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| conversion_typical (8 codes, whole circuit) | at most 2 LSB | 0 LSB at every code | typical | met |
| conversion (8 codes, 4 corners) | at most 2 LSB | 42 LSB | slow_hot, code 873 | missed, open |
| residue_gain | -0.1 % to 0.1 % | -11.0 % (pair B) | fast_cold | missed, open |
| settling | at most 0.05 % | 0.0032 % | slow_hot, D = 0 step | met |
| noise (estimate) | at most 150 uV | 187.6 uV | slow_hot | missed, open |
| comparator_offset (30 samples) | within 30 mV | -18.3 mV and 17.7 mV (3 sigma) | typical | met |
| power | at most 1.2 mW | 0.925 mW | typical | met |
| stability | at least 60 deg | 71.5 deg | fast_cold | met |
| cm_stability | at least 45 deg | 68.2 deg | fast_cold | met |
| startup | at most 2 us | 1.42 us (no value at fast_cold) | typical, from the operating point | open |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | open |

At slow_hot seven of the eight conversion runs start from an operating point with
both op-amp outputs at a rail and never leave it, so the output common mode is 235 mV
low at step 1. The eighth, and the same decks without the simulator's rshunt, convert
to 0 LSB with the common mode 1.7 mV low. At fast_cold codes 500 and 523 read 8 and 7
LSB off, with the output common mode 20 mV high. The op-amp's DC gain is 78.4 dB to
83.6 dB and its gain-bandwidth 83 MHz to 128 MHz over the corners (loop bench).
`signoff/pending` holds every open row and every part not built yet, with its reason,
and `doc/failures.rst` the design failures met so far.
