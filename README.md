# Molar-Trim: trimmed 2T voltage reference for IHP SG13G2

Molar-Trim is a hard IP voltage reference for the sensor front end and ADC of a battery-powered patch chip in IHP SG13G2. It runs from 1.08 to 1.32 V over 0 to 70 C, draws 18.6 nA at typical (29.6 nA while its ADC output serves a converter at 1 kS/s), and gives about 177 mV at vout and at vadc after a two-temperature production trim chosen with the help of a Python model characterised once at typ (section 2). The datasheet is doc/datasheet.rst. Its core is a two-transistor reference: a gate-grounded sg13_lv_nmos under a cascode feeds its subthreshold current into diode-connected sg13_hv_pmos units, and the width ratio, set by four top and four bottom trim bits, sets the temperature coefficient. Each trim bit joins the core node through one thick-oxide switch. A gate-tunnelling nanoampere bias feeds a PMOS-input five-transistor OTA, which buffers the core node onto a 2 pF cap_cmim at vout for the sensor front end. A replica-biased follower (vref_adc) copies vout onto vadc for the ADC's sampling input, with full drive while adc_en is high, and holds vadc inside its loop for a tester's readout while adc_en is low.

vref_core and vref_trim are drawn by a klayout.db script, pass DRC and LVS, and every bench simulates their extracted netlists beside the schematic bias and buffer. The model (model/vref.py) takes its parameters from block runs at each corner and agrees with the transistors within 0.18 mV (doc/model.rst). Every row of the specification is met. The project's two supply-step rows are missed at slow_cold and stand in signoff/pending as out of reach after three recorded attempts.

`make` builds the layouts and prints every bench of vref.toml at typ, and `make test` runs the unit tests, the own rule measurement and `signoff run` of every configuration, as CI does. Both first build the Python environment in build/venv, so a machine with the tools of section 5 needs no other set-up.

## 1. Block diagram

The blocks are hand-written SPICE subcircuits in cells/, all on the one supply.

    vdd ─────┬──────────────┬─────────────────┬──────────────┐
             │              │                 │              │
        ┌────┴─────┐  ┌─────┴─────┐     ┌─────┴────┐   ┌─────┴─────┐
        │vref_core │  │ vref_trim │     │vref_bias │   │ vref_buf  │
        │ 12 + 12  │  │ 8-4-2-1   │     │ gate     │──►│ hv PMOS   │── vout
        │ units,   │  │ top and   │     │ tunnel,  │ibn│ pair, hv  │   │
        │ cascoded │  │ bottom,   │     │ start-up │   │ mirror    │ ═╧═ 2 pF
        │          │  │ hv switch │     │          │   │           │
        └────┬─────┘  └─────┬─────┘     └──────────┘   └─────▲─────┘  cap_cmim
             │   vcore      │                                │
             └──────────────┴────────────────────────────────┘
                  tmod[3:0], bmod[3:0] static CMOS levels
                                                            vout
                                                  ┌──────────┴──┐
                                        adc_en ──►│  vref_adc   │── vadc
                                                  │ replica and │
                                                  │ 6 output    │
                                                  │ followers   │
                                                  └─────────────┘

The ports of vref_top are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vout | output | buffered reference for the sensor front end, 2 pF cap_cmim inside the IP |
| vadc | output | reference for the ADC's sampling input, driven while adc_en is high |
| adc_en | input | 1 turns on the ADC drive (raise it 2 ms before the first conversion), 0 holds vadc inside the follower loop |
| tmod3..tmod0 | input | top trim bits, 1 connects a unit group of weight 8, 4, 2, 1 |
| bmod3..bmod0 | input | bottom trim bits, 1 connects a unit group of weight 8, 4, 2, 1 |

Trim pins and adc_en must sit at a rail from power-up. The nominal code (benches/nominal.inc, tmod 7 and bmod 6) is the production procedure's choice at typical on the extracted cells.

## 2. Results

The figures below come from the sign-off run of this revision (`bash .ci/run` on a clean clone, which runs `make test`). Every row is simulated with the extracted vref_core and vref_trim (Magic, capacitance only, with the bottom-unit wells lumped on vcore because the extraction has none) beside the schematic vref_bias, vref_buf and vref_adc, and the kit's junction areas. The specification's rows hold with adc_en low. signoff labels these rows "schematic" in its own table, and CI checks each run's netlist instead (signoff/pending, netlist_label). The trim rows read every code at vadc with adc_en low, a 100 pA tester load and 50 uV of seeded tester error, and the procedure uses the one model committed in model/typ_model.toml (doc/model.rst, section 6).

| Row | Limit | typ | slow_cold | fast_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Trimmed TC, 0 to 70 C at 1.2 V (ppm/C) | ≤ 150, stretch ≤ 60 | 16.5 | 24.0 | 16.6 | 7.2 | 45.9 |
| Trimmed vout at 27 C, 1.2 V (mV) | reported | 177.0 | 172.6 | 171.5 | 146.9 | 200.2 |
| Production code, tmod/bmod (codes read) | | 7/6 (44) | 8/10 (44) | 14/15 (44) | 6/8 (44) | 7/8 (44) |
| TC of the all-codes two-point search (ppm/C) | reported | 21.1 | 31.6 | 16.6 | 10.0 | 54.0 |
| Trimmed vout sigma, 30 seeds (mV) | ≤ 3.5 | 1.13 | | | | |
| Buffer offset sigma, 30 seeds (mV) | ≤ 2.0 | 0.85 | | | | |
| Line sensitivity, 1.08 to 1.32 V (%/V) | ≤ 1.0 | 0.18 | 0.12 | 0.28 | 0.25 | 0.24 |
| Supply current, adc_en low (nA) | ≤ 40 at typ, stretch ≤ 100 | 18.6 | 7.2 | 74.3 | 22.4 | 20.0 |
| Buffer phase margin, 2 pF (deg) | ≥ 50 | 78.6 | 80.9 | 78.5 | 79.6 | 79.4 |
| Start-up, vout within 1%, worst of 4 codes and 3 ramps (ms) | ≤ 20 | 0.90 | 5.64 | 0.45 | 0.42 | 1.42 |
| Core leakage, worst code (%) | ≤ 1.0 | 0.064 | 0.227 | 0.038 | 0.110 | 0.183 |
| Bias start-up, I_B within 10% (ms) | ≤ 5 | 1.01 | 1.69 | 0.53 | 0.51 | 1.82 |
| Follower error, vout - vcore (mV) | ≤ 2 typ, ≤ 5 | 0.075 | 0.082 | 0.074 | 0.140 | 0.017 |
| Model agreement, trimmed curve (mV) | ≤ 1.0 | 0.067 | 0.062 | 0.066 | 0.033 | 0.176 |
| Noise 0.1 to 10 Hz, model from .noise (uVrms) | stretch ≤ 50 | 11.0 | 16.5 | 10.7 | 11.4 | 13.8 |
| Model sigma of trimmed vout (mV) | beside vref_sigma | 1.10 | 1.11 | 1.14 | 1.12 | 1.10 |
| Bias loop margin to +1 (dB) | ≥ 3, project | 6.75 | 7.67 | 5.84 | 5.24 | 5.44 |
| Settling after a trim code change, to 0.1 mV (ms) | ≤ 20, project | 0.89 | 8.57 | 0.18 | 0.30 | 1.01 |
| Supply step peak, 4 codes (%) | ≤ 1.0, project | 0.80 | **1.01** | 0.70 | 0.73 | 0.51 |
| Supply step recovery to 0.1%, 4 codes (ms) | ≤ 1.0, project | 0.18 | **2.28** | 0.09 | 0.18 | 0.62 |
| ADC sample against settled vadc, 3 codes (%) | ≤ 0.1, project | 0.0009 | 0.0007 | 0.0021 | 0.0007 | 0.028 |
| vout movement while the ADC converts, 3 codes (%) | ≤ 0.1, project | 0.023 | 0.016 | 0.038 | 0.029 | 0.019 |
| Supply current converting at 1 kS/s (nA) | ≤ 40 at typ, stretch ≤ 100 | 29.6 | 12.2 | 98.0 | 33.5 | 23.1 |
| ADC follower phase margin, both modes (deg) | ≥ 50, project | 79.2 | 79.4 | 79.0 | 79.2 | 78.5 |
| vadc - vout with adc_en high (mV) | ≤ 2, project | 0.068 | 0.059 | 0.084 | 0.064 | 0.082 |
| ADC follower offset sigma, 30 seeds (mV) | ≤ 2.0, project | 1.24 | | | | |

The two supply-step rows are the project's own, from an assumed 10-bit, 1 kS/s ADC behind the reference (doc/design_note.rst, section 11). Both are missed at slow_cold, where a step couples about 4.2 fF from vdd into vcore, most of it through the wiring of vref_trim, and only a core current of 5 to 12 pA removes it. Three attempts are recorded in doc/attempts_supply_step/, and both rows carry out_of_reach in signoff/vref.toml and stand in signoff/pending with their figures. The drawn cells are judged alone in their own configurations, and the crossings of the specification's ranges in a fourth (doc/crossings.rst), as listed below.

| Configuration | Row | Limit | Figures over the corners |
|---|---|---|---|
| vref_core.toml | untrimmed TC of the extracted core alone (ppm/C) | ≤ 130 | 12.7 to 36.7 |
| vref_trim.toml | current from vcore with every bit off, extracted (fA) | ≤ 50 | 0.42 to 1.63 |
| crossings.toml | follower error, phase margin, core leakage, bias start-up, bias loop margin at six crossings | as above | every row held |

Offline, 30 seeds of the trim bench at slow_cold, sf_hot and fs_hot, with 50 uV of tester error, gave trimmed TCs of 22.2 to 25.3, 6.6 to 8.3 and 40.9 to 44.5 ppm/C with the production procedure, against 22.5 to 32.3, 6.9 to 18.2 and 41.0 to 54.4 ppm/C with the all-codes search on the same readings (`make mismatch`, extracted core and trim, doc/mismatch.rst).

## 3. Layout

vref_core and vref_trim are drawn by layout/vref_cells.py, which places the kit's PCells, one finger per device as simulated, in rows symmetric about the array's centre with dummy units at both ends, and lays its own straight wiring. The trim units follow the order D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D. Every NMOS column has a substrate tie beside it, every bottom unit its own n-well tied to its source, and the ports are labelled on metal in the top cell. The figures of the drawn cells are listed below (`signoff run` of each configuration, and layout/rules.py for the project's own measurement of LU.b and the wide-metal spacing).

| Cell | Size (um) | Area (um²) | Devices | DRC | LVS | Extracted wiring | Own rule measurement |
|---|---|---|---|---|---|---|---|
| vref_core | 70.36 x 168.80 | 11,877 | 42 with 6 dummies | 0 errors | match | 401 fF | no violation |
| vref_trim | 85.36 x 183.36 | 15,652 | 91 with 6 dummies | 0 errors | match | 607 fF | no violation |

![vref_core](doc/layout_vref_core.png) ![vref_trim](doc/layout_vref_trim.png)

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). It is not part of this repository, and the project writes no check that it makes. Only a run that ends in SIGNOFF PASS is signed off. This revision ends in SIGNOFF OPEN for signoff/vref.toml, because the two supply-step rows stand unmet and recorded as out of reach, so it is not signed off for release. vref_core.toml, vref_trim.toml and crossings.toml end in SIGNOFF PASS. Every failing item stands in signoff/pending with its figure and reason, and CI prints that list. No `--release` run was made of this revision.

The sign-off run of vref.toml in CI on a clean clone of this revision's code printed the lines below.

```
signoff 1.6c: vref (models, ihp-sg13g2); logs in build/signoff/vref
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         20 of 22 items passed, 2417 s
        fail supply_step_peak: 1.01034 % (at most 1) at slow_cold; 5 values from 0.50927 to 1.0103, 1 outside [open: 1.14% at slow_cold at code 31 (limit 1%), extracted; 0.60 to 0.92% at the other corners. Out of reach in this revision after three recorded attempts (doc/attempts_supply_step/attempt_1.rst to attempt_3.rst): the on bits couple about 4.2 fF from vdd into vcore, 3.0 fF of it through the wiring of vref_trim, and only 5 to 12 pA of core current removes it. Best figure seen 0.62% with 1 pF more on vcore, not kept because it lengthens the recovery to 3.2 ms]
        fail supply_step_recovery: 2.2831 ms (at most 1) at slow_cold; 5 values from 0.087821 to 2.2831, 1 outside [open: 2.34 ms at slow_cold at code 7/6 (limit 1 ms), extracted; 0.08 to 0.56 ms at the other corners. Out of reach in this revision after the same three attempts: C/g at vcore is 1.1 to 1.3 ms, and a perfect shield of the trim wiring would give 0.97 ms at best (netlist emulation); the shielded array with a switch-driver rail that does not follow the step is left for a later revision]
        note: vref_bias, vref_buf, vref_adc: simulated from the SPICE netlist, with no layout extracted
        note: supply_current: the specification holds total supply current at typical, 1.2 V and 27 C only
        note: function_typ: this row holds the whole circuit at typical alone, and the row function holds it at every corner
        note: stretch row tc_trimmed_stretch, met on the schematic: 45.9045 ppm/C (at most 60) at fs_hot vdd=1.2; 5 values from 7.2044 to 45.904
        note: stretch row noise_stretch, met on the schematic: 16.503 uVrms (at most 50) at slow_cold vdd=1.2; 5 values from 10.743 to 16.503
        note: stretch row supply_current_every_corner, met on the schematic: 74.25426 nA (at most 100) at fast_hot; 5 values from 7.2493 to 74.254
        note: supply_step_peak: the step bench drives its own supply between 1.32 and 1.08 V, so the corner's supply is not used
        note: supply_step_peak is unmet and recorded as out of reach: doc/attempts_supply_step/attempt_1.rst, doc/attempts_supply_step/attempt_2.rst, doc/attempts_supply_step/attempt_3.rst
        note: supply_step_recovery: the step bench drives its own supply between 1.32 and 1.08 V, so the corner's supply is not used
        note: supply_step_recovery is unmet and recorded as out of reach: doc/attempts_supply_step/attempt_1.rst, doc/attempts_supply_step/attempt_2.rst, doc/attempts_supply_step/attempt_3.rst
        note: adc_supply_current: the specification holds total supply current at typical, 1.2 V and 27 C only
        note: stretch row adc_supply_current_every_corner, met on the schematic: 97.98026 nA (at most 100) at fast_hot; 5 values from 12.225 to 97.98
        note: bench adc_dc: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: not run, as no row uses them: bias_op, cvcore, typmodel
        note: the project's own commands, whose figures are taken as printed: trim, leak, model
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 210 s
SIGNOFF OPEN vref (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The configurations are listed below. CI runs all four.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/vref.toml | models | every locked row and the project's rows, with both drawn cells extracted; includes signoff/vref.limits.toml, the locked copy of the specification's limits and corners |
| signoff/vref_core.toml | analog | DRC, LVS and extraction of vref_core, and one row on the core alone |
| signoff/vref_trim.toml | analog | DRC, LVS and extraction of vref_trim, one row on the array alone, and the planted layout fault |
| signoff/crossings.toml | models | the shortest benches of each block at six crossings of process, supply, temperature and passives |

The benches of vref.toml are listed below.

| Bench | Kind | Figures |
|---|---|---|
| top | transient, nominal code | follow_mv, vout_mv, vcore_mv, vgs3_mv, idd_na, ib_na |
| idd | transient | idd_na |
| line | supply swept 1.08 to 1.32 V | ls_pct_per_v, ib_na |
| loop | ac, loop broken at inn | pm_deg, ugf_hz, gain_db |
| offset | op, mismatch seeds | offset_mv |
| startup | 10 us, 1 ms and 10 ms ramps, codes 0, 240, nominal and 255, written by benches/startup_deck.py | settle_ms |
| bias_start | 10 us and 10 ms ramps | start_ms |
| bias_loop | ac, bias loop split at ibn | loop_peak, loop_dc, loop_margin_db |
| leak | command: deck written from the simulated netlist by benches/leak_deck.py, codes 0, nominal and 255 | leak_pct, gate_pct |
| step | 10 us supply steps between 1.32 and 1.08 V, codes 0, 31, nominal and 255 | step_peak_pct, step_recovery_ms |
| adc | converter at 1 kS/s on vadc with adc_en raised 2 ms ahead, codes 0, nominal and 255 | sample_pct, quiet_pct, idd_na |
| adc_loop | ac, ADC follower loop broken between fb and inn, adc_en low and high | pm_deg |
| adc_dc | op and DC load sweeps of vout and vadc in both modes | offset_mv, follow_mv, output impedances and 0.1% loads |
| codestep | eight trim code steps on a powered part (0 to 255, 255 to 0, 15 to 240, 240 to 15, 0 to 8, 0 to 128, 0 to 15, 7 to 8) | code_settle_ms, code_step_mv |
| trim | command: block runs and model, all 256 codes at 5 and 65 C, the production procedure from its candidates and the all-codes search beside it, then 0 to 70 C at both codes | tc_ppm_per_c, vref_mv, code, codes_read, search_code, tc_search_ppm_per_c |
| model | command: block runs of units, trim array, follower and bias, the model fitted to them, the production procedure on transistors, 0 to 70 C at its code, mismatch draws and .noise | agree_mv, noise_uvrms, model_sigma_mv, model and transistor TC, device parameters |
| cvcore | op and ac at 100 Hz, three codes, no row | cvcore_low_pf, cvcore_nominal_pf, cvcore_high_pf |
| bias_op | op of the bias on its buffer, no row | ib_na, which remakes model/expected_ib.toml |

Every bench prints ib_na and fails when I_B is under a tenth of the value in model/expected_ib.toml, so a bias resting at zero current can't pass. Three faults are planted: a buffer mirror gate on the wrong net (tests/faults/buffer_mirror_gate_on_out.patch, caught by the function row at every corner), a trim unit wired to its neighbour bit in the layout script (tests/faults/trim_unit_on_neighbour_bit.patch, caught by LVS), and every bottom unit of vref_trim drawn and netlisted at half width (tests/faults/trim_bottom_units_narrow.patch, which LVS can't see and the model_agreement row catches, 5.1 mV at typ on a patched copy).

## 5. Use

The commands below are run from the repository root. They need ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 PDK under PDK_ROOT, signoff, make, and Python 3.11 with its venv module (Debian's python3-venv). The unit tests also pass on Debian's Python 3.13.

| Command | Does |
|---|---|
| `make` | the venv, the layouts, then every bench of vref.toml at typ, figures printed |
| `make test` | the venv, the layouts, unit tests (`python3 -m pytest -q tests`), the own rule measurement on both GDS, and `signoff run` of every configuration, as CI runs them |
| `make venv` | build/venv from requirements.txt, rebuilt whenever that file changes |
| `make layout` | build/gds/vref_core.gds and build/gds/vref_trim.gds, and their PNGs in doc/ |
| `make rules` | layout/rules.py on both GDS (LU.b and wide-metal spacing) |
| `make nominal` | the production procedure at typ on the extracted cells, written into benches/nominal.inc |
| `make mismatch` | 30 seeds of the trim bench at slow_cold, sf_hot and fs_hot, about 25 minutes, recorded in doc/mismatch.rst |
| `make datasheet` | the datasheet plots in doc/ from the records of the last `make test` |
| `make note` | the device-pair sweeps and plots of the design note, into build/note |
| `bash .ci/run` | CI: installs make, patch and python3-venv, runs `make -k test`, checks that every run simulated the extracted cells, prints signoff/pending and the four verdicts |

A whole `bash .ci/run` took 49 minutes on eight cores in the CI run of this revision, which shared the machine with a `make mismatch` run of three samples at a time; the vref.toml spec alone took 40 minutes. That is over the 30 minutes that CI aims at, mostly because of the adc bench and the start-up bench at slow_cold. The Python packages that the code imports (numpy, scipy, matplotlib, pytest and klayout) are pinned in requirements.txt and installed from PyPI into build/venv, because Debian's own python3 refuses pip (PEP 668). The Makefile puts the venv's bin first on PATH, so its recipes and the benches and post scripts that signoff starts as plain `python3` all use the venv. The layouts are drawn by the klayout binary with its own Python.

## 6. Contents

The folders are listed below.

| Folder | Content |
|---|---|
| cells/ | vref_core, vref_trim, vref_bias, vref_buf, vref_adc and vref_top, one hand-written subcircuit a file |
| benches/ | ngspice decks, the trim, model and leak command benches, the leak and start-up deck writers, the pair sweep |
| layout/ | the klayout.db script of vref_core and vref_trim, and the own measurement of LU.b and the wide-metal spacing |
| model/ | the model (vref.py), its block runs (blocks.py), device fits (devices.py) and netlist reading (netlist.py), the production procedure (production.py), the mismatch propagation (mismatch.py), the noise estimate (noise.py), the datasheet plots (plots.py), and the box TC, settling, code-step, supply-step, bias-guard and mismatch-spread measurements |
| signoff/ | locked limits copy, the four configurations, pending |
| tests/ | pytest for the model, the production procedure and the own measurement code, cases/ with own inputs, faults/ with the planted faults |
| doc/ | datasheet, model and production trim, design note, design review, failure notes, leakage and supply-step attempts, crossings, mismatch, plots and layout pictures |
