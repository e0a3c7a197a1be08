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
| `make convert` | the main job: one conversion at the typical corner (code 523), whole circuit on transistors with the logic in the loop, the drawn core extracted once `make extracted` has built it |
| `make test` | the tests: measurement code, the conversion control in Icarus, the phase-generator checks |
| `make layout` | the drawn MDAC core (op-amp and both capacitor pairs), `build/layout/mdac_core.gds`, from the kit's PCells (KLayout) and gdstk |
| `make extracted` | the core's netlist that the sign-off simulates, `build/folded/mdac_core.spice`: Magic's extraction through `signoff extract`, with identical parallel fingers folded into one instance with `m` |

`make signoff` runs the whole sign-off, `make tables` regenerates the gm/ID and
inverter tables in `python/oshcyc/tables/`, and `make picture` redraws
`doc/mdac_core.png`. Outside CI, `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges (`signoff/crossings/oshcyc_crossings.toml`),
`make mismatch` runs the residue and conversion benches with fixed-seed mismatch at
typical, and `make records` prints their tables for `doc/verification.rst`. The layout also needs KLayout and gdstk. `.ci/run` installs what the project uses,
builds the layout and its netlist, runs `make test` and `make convert` (which fails on
a wrong code) and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: bias, opamp, capacitor_array, mdac_switches, comparator, clock_phases, and the levels mdac_core, mdac and adc |
| `rtl/` | adc_control.sv, the conversion control |
| `benches/` | plain ngspice decks of the loop, noise, comparator and phase-generator benches |
| `python/oshcyc/` | the command benches (convert, power, residue, settling, startup), the measurements, the finger fold of the extracted core, the gm/ID tables and their generator |
| `layout/` | the gdstk script of the MDAC core, the KLayout scripts of its device cells and its picture |
| `signoff/` | the sign-off configurations (the converter, and the drawn MDAC core), the locked limits and the pending list |
| `doc/` | design review, timing, verification record and design failures |
| `tests/` | pytest tests and the Icarus testbench of the conversion control |

## Results

Every figure below comes from the CI run of `.ci/run` in a fresh clone of commit
99d4da1 on 2026-12-26 (empty HOME). Its `make convert` converted code 523 to 523, and
in it `signoff/mdac_core.toml` ended `SIGNOFF PASS` and `signoff/oshcyc.toml` ended
`SIGNOFF OPEN`. In every run of
`signoff/oshcyc.toml` the MDAC core (op-amp and both capacitor pairs) is the netlist
extracted from its drawn layout, with its parallel fingers folded (`make extracted`),
and bias, mdac_switches, comparator and clock_phases are schematics. The worst value
over the row's corners is given with the corner that set it. The comparator rows drive
both comparators through the comparator mux as adc does, with 30 fixed-seed samples
at each corner.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| conversion_typical (8 codes, whole circuit) | at most 2 LSB | 0 LSB at every code | typical | extracted core | met |
| conversion (8 codes, 4 corners) | at most 2 LSB | 0 LSB at every code and corner | all | extracted core | met |
| residue_gain (each pair, D = +1, 0, -1) | -0.1 % to 0.1 % | -0.085 % (pair B, D = 0, quarter-rate static run) | slow_hot | extracted core | met |
| settling | at most 0.05 % | 0.0038 % | slow_hot, full-scale step, held charge at the sampling instant | extracted core | met |
| noise (estimate) | at most 150 uV | 137.4 uV | slow_hot | extracted core | met |
| comparator_offset (comparator_hi through the residue path of the mux; own row comparator_offset_corners beyond typical) | within 30 mV at 3 sigma | -25.1 mV to 24.8 mV (mean +/- 3 sigma) | slow_cold | comparator, mux and bias schematics | met |
| comparator_lo_offset, comparator_input_offset, comparator_lo_input_offset (own rows: comparator_lo, and the input path of the mux) | within 30 mV at 3 sigma | -23.9 mV to 28.0 mV (comparator_hi, input path) | slow_cold | comparator, mux and bias schematics | met |
| power | at most 1.2 mW | 1.032 mW | typical | extracted core | met |
| stability | at least 60 deg | 89.4 deg | fast_cold | extracted core | met |
| cm_stability | at least 45 deg | 56.6 deg | fast_cold | extracted core | met |
| startup | at most 2 us | 1.167 us | every corner | extracted core | met |
| cm_recovery (own row: forced states) | at most 2 us | 1.583 us | typical | extracted core | met |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | | open |
| mdac_core: DRC, LVS, extraction | | clean; 77 devices and 28 ports match; 1,395 fF | | drawn core | met |
| mdac_core: stability of the core alone | at least 60 deg | 89.4 deg | fast_cold | extracted core | met |
| mdac_core: summing node to output coupling | at most 0.1 fF | 0 fF (b_tp_p to outp is 0.038 fF below b_tp_p to b_cs_p) | | extracted core | met |

The op-amp's DC gain is 77.8 dB to 83.3 dB and its gain-bandwidth 59 MHz to 93 MHz
over the corners (loop bench, extracted core). The output common-mode error at h15
is 11.3 mV at slow_cold against the design target of 10 mV, with every code right.
The three planted faults of the core are caught: a Cs unit wired to Cf's node by
LVS, a miscounted Cs unit by residue_gain at the typical corner (-14.5 %) and a
halved Cc by cm_stability. The
crossings of the specification's ranges and the fixed-seed mismatch runs (`make
crossings`, `make mismatch`) are in `doc/verification.rst`, with their misses.
`signoff/pending` holds every open row, miss and part not built yet, with its
reason, and `doc/failures.rst` the design failures met so far. CI took 3826 s (64
minutes) on eight cores, over the 30 minutes it aims at, on a machine that ran the
same decks 1.8 times slower at the median than in the CI run of 9526c3b (2053 s). The
comparator bench's 120 mismatch runs took 185 minutes of ngspice time in it, the most
of any bench, and the
residue, settling and start-up decks run at the default tolerances, which their
figures need (`doc/verification.rst`, CPU time of the sign-off benches and
Integration).
