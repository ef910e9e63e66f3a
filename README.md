# Molar-Trim: trimmed 2T voltage reference for IHP SG13G2

Molar-Trim is a hard IP voltage reference for the sensor front end and ADC of a battery-powered patch chip in IHP SG13G2. It runs from 1.08 to 1.32 V over 0 to 70 C, draws 14.4 nA at typical (18.7 nA while its ADC output serves a converter at 1 kS/s), and gives about 177 mV at vout and at vadc after a two-temperature production trim chosen with the help of a Python model characterised once at typ (section 2). The datasheet is doc/datasheet.rst. Its core is a two-transistor reference: a gate-grounded sg13_lv_nmos under a cascode feeds its subthreshold current into diode-connected sg13_hv_pmos units, and the width ratio, set by four top and four bottom trim bits, sets the temperature coefficient. Each trim bit joins the core node through one thick-oxide switch. A gate-tunnelling nanoampere bias feeds a PMOS-input five-transistor OTA, which buffers the core node onto a 2 pF cap_cmim at vout for the sensor front end. A replica-biased follower (vref_adc), which runs on a reference current I_R of its own, copies vout onto vadc for the ADC's sampling input, with full drive while adc_en is high, and holds vadc inside its loop for a tester's readout while adc_en is low.

Every leaf cell (vref_core, vref_trim, vref_bias, vref_buf and vref_adc) is drawn by a klayout.db script, passes DRC and LVS in its own configuration, and every bench simulates the five extracted netlists, placed by the schematic vref_top with estimated wiring between them. The model (model/vref.py) takes its parameters from block runs at each corner and agrees with the transistors within 0.18 mV (doc/model.rst). Every row of the specification is met. Of the project's own rows, the supply-step recovery is missed at slow_cold and stands in signoff/pending as out of reach after three recorded attempts. At the crossings of the specification's ranges, the bias start-up row is missed at ss, 1.08 and 1.32 V, 70 C and stands in signoff/pending (doc/crossings.rst). The converting supply current is at most 71.7 nA, at fast_hot and code 255. The assembled macro, its LEF abstract and Verilog stub and the stacked variant are not built yet.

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
                                                  │ own I_R,    │
                                                  │ replica and │
                                                  │ 5 output    │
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

The figures below come from the sign-off run of this revision (`bash .ci/run` on a clean clone, which runs `make test`). Every row is simulated with the five leaf cells extracted (Magic, capacitance only, with the bottom-unit wells lumped on vcore because the extraction has none) and the kit's junction areas, placed by the schematic vref_top with its estimated wiring. The specification's rows hold with adc_en low. signoff names these netlists "configured" in its values.csv, and CI reads each run's cells.spice to check that all five cells were extracted. The trim rows read vadc with adc_en low, a 100 pA tester load and 50 uV of seeded tester error, and the procedure uses the one model committed in model/typ_model.toml (doc/model.rst, section 6). The supply-current rows marked "worst code" read the largest of codes 0, nominal and 255.

| Row | Limit | typ | slow_cold | fast_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Trimmed TC, 0 to 70 C at 1.2 V (ppm/C) | ≤ 150, stretch ≤ 60 | 16.5 | 24.0 | 16.6 | 7.2 | 47.2 |
| Trimmed vout at 27 C, 1.2 V (mV) | reported | 177.0 | 172.6 | 171.5 | 146.9 | 200.4 |
| Production code, tmod/bmod (codes read) |  | 7/6 (44) | 8/10 (44) | 14/15 (44) | 6/8 (44) | 11/12 (44) |
| TC of the all-codes two-point search (ppm/C) | reported | 19.6 | 31.6 | 16.7 | 12.9 | 54.0 |
| Trimmed vout sigma, 30 seeds (mV) | ≤ 3.5 | 1.33 |  |  |  |  |
| Buffer offset sigma, 30 seeds (mV) | ≤ 2.0 | 1.26 |  |  |  |  |
| Line sensitivity, 1.08 to 1.32 V (%/V) | ≤ 1.0 | 0.18 | 0.12 | 0.28 | 0.25 | 0.24 |
| Supply current, adc_en low, nominal code (nA) | ≤ 40 at typ | 14.4 | 8.4 | 58.3 | 19.1 | 24.9 |
| Supply current, adc_en low, worst code (nA) | stretch ≤ 100 | 14.6 | 8.4 | 66.6 | 21.5 | 26.7 |
| Buffer phase margin, 2 pF (deg) | ≥ 50 | 77.8 | 80.1 | 78.5 | 78.9 | 78.9 |
| Start-up, vout within 1%, worst of 4 codes and 3 ramps (ms) | ≤ 20 | 0.41 | 5.68 | 0.26 | 0.45 | 1.36 |
| Core leakage, worst code (%) | ≤ 1.0 | 0.064 | 0.227 | 0.038 | 0.110 | 0.183 |
| Bias start-up, I_B within 10% (ms) | ≤ 5 | 1.17 | 0.76 | 0.56 | 0.45 | 0.90 |
| Follower error, vout - vcore (mV) | ≤ 2 typ, ≤ 5 | 0.075 | 0.082 | 0.073 | 0.140 | 0.017 |
| Model agreement, trimmed curve (mV) | ≤ 1.0 | 0.067 | 0.062 | 0.066 | 0.034 | 0.177 |
| Noise 0.1 to 10 Hz, model from .noise (uVrms) | stretch ≤ 50 | 11.1 | 16.5 | 10.8 | 11.5 | 13.8 |
| Model sigma of trimmed vout (mV) | beside vref_sigma | 1.02 | 1.03 | 1.06 | 1.04 | 1.02 |
| Bias loop margin to +1 (dB) | ≥ 3, project | 6.87 | 8.06 | 5.68 | 5.11 | 5.27 |
| Settling after the eight code steps of the codestep bench, to 0.1 mV (ms) | ≤ 20, project | 0.92 | 8.07 | 0.26 | 0.48 | 1.58 |
| Supply step peak, 4 codes (%) | ≤ 1.0, project | 0.76 | 0.94 | 0.80 | 0.86 | 0.60 |
| Supply step recovery to 0.1%, 4 codes (ms) | ≤ 1.0, project | 0.20 | **2.39** | 0.10 | 0.20 | 0.65 |
| ADC sample against settled vadc, 3 codes (%) | ≤ 0.1, project | 0.0005 | 0.0014 | 0.0006 | 0.0007 | 0.0004 |
| vout movement while the ADC converts, 3 codes (%) | ≤ 0.1, project | 0.026 | 0.022 | 0.028 | 0.026 | 0.029 |
| Supply current converting at 1 kS/s, nominal code (nA) | ≤ 40 at typ | 18.7 | 12.1 | 63.4 | 24.1 | 29.7 |
| Supply current converting at 1 kS/s, worst code (nA) | stretch ≤ 100 | 18.9 | 12.1 | 71.7 | 26.5 | 31.5 |
| ADC follower phase margin, both modes (deg) | ≥ 50, project | 77.6 | 78.2 | 77.2 | 77.7 | 78.0 |
| vadc - vout with adc_en high (mV) | ≤ 2, project | 0.061 | 0.058 | 0.079 | 0.059 | 0.078 |
| vadc moved by 2 nA drawn, adc_en low (%) | ≤ 0.1, project | 0.0135 | 0.0228 | 0.0125 | 0.0267 | 0.0110 |
| vadc moved by 0.5 nA sourced, adc_en low (%) | ≤ 0.1, project | 0.0043 | 0.0062 | 0.0034 | 0.0074 | 0.0032 |
| ADC follower offset sigma, 30 seeds (mV) | ≤ 2.0, project | 1.13 |  |  |  |  |
| ADC reference current I_R within 10%, two ramps (ms) | ≤ 5, project | 0.97 | 0.95 | 1.00 | 1.04 | 1.10 |
| ADC reference start-up node once I_R runs (mV) | ≤ 50, project | 4.1 | 1.9 | 9.0 | 4.1 | 1.1 |

The two supply-step rows are the project's own, from an assumed 10-bit, 1 kS/s ADC behind the reference (doc/design_note.rst, section 11). The peak is met at every corner since ibn runs between vdd guards in every leaf cell and the ADC follower's tail gate pth has a 1.2 pF cap to vdd (failure notes 36 and 49). The recovery is missed at slow_cold, where a step couples about 4.2 fF from vdd into vcore, most of it through the wiring of vref_trim, and only a core current of 5 to 12 pA removes it; three attempts are recorded in doc/attempts_supply_step/, and the row carries out_of_reach in signoff/vref.toml and stands in signoff/pending with its figure. The stretch row of converting supply current reads the worst of codes 0, nominal and 255. It read 103.6 nA at fast_hot and code 255 when every current of the ADC follower was a multiple of I_B, and three attempts recorded in doc/attempts_supply_current/ brought it to 95.0 nA. The follower now runs on its own I_R (doc/design_note.rst, section 13.6), which spreads 0.44 to 0.61 nA over the corners where I_B spreads 0.13 to 1.0 nA, and the row reads 71.7 nA. The last two rows of the table hold the start-up of I_R. The drawn cells are judged alone in their own configurations, and the crossings of the specification's ranges in another (doc/crossings.rst), as listed below.

| Configuration | Row | Limit | Figures over the corners |
|---|---|---|---|
| vref_core.toml | untrimmed TC of the extracted core alone (ppm/C) | ≤ 130 | 12.7 to 36.7 |
| vref_trim.toml | current from vcore with every bit off, extracted (fA) | ≤ 50 | 0.42 to 1.63 |
| vref_bias.toml | I_B of the extracted bias alone, operating point and after a 10 us ramp (nA) | 0.1 to 1.4 | 0.131 to 1.023 |
| vref_buf.toml | phase margin of the extracted buffer on its own 2 pF (deg) | ≥ 50 | 77.9 to 80.0 |
| vref_adc.toml | follower error of the extracted ADC follower alone (mV) | ≤ 2 | 0.058 to 0.080 |
| crossings.toml | follower error, phase margin, core leakage, bias start-up, bias loop margin, the ADC follower's phase margin, vadc - vout and the start-up of its I_R at nine crossings, and the ADC sample and vout movement at the two slow hot ones | as above | every row held but the bias start-up at ss, 70 C and 1.08 and 1.32 V (18.7 and 14.9 ms), listed in signoff/pending |

Offline, 30 seeds of the trim bench at slow_cold, sf_hot and fs_hot, with 50 uV of tester error and the one typ model, gave trimmed TCs of 22.1 to 32.0, 6.6 to 39.0 and 41.0 to 59.7 ppm/C with the production procedure, against 23.4 to 34.4, 7.3 to 39.5 and 41.0 to 61.0 ppm/C with the all-codes search on the same readings, and refused one sf_hot sample (`make mismatch` of doc/mismatch.rst, extracted core and trim with the schematic bias and buffers of that revision, before the leaf cells were drawn).

## 3. Layout

vref_core and vref_trim are drawn by layout/vref_cells.py, which places the kit's PCells, one finger per device as simulated, in rows symmetric about the array's centre with dummy units at both ends, and lays its own straight wiring. The trim units follow the order D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D. Every NMOS column has a substrate tie beside it and every bottom unit its own n-well tied to its source. vref_bias, vref_buf and vref_adc are drawn by a script each (layout/vref_bias.py, vref_buf.py, vref_adc.py) with the same kit-device helpers (layout/kit.py). Their pairs are split into halves in common centroid (ABBA), the buffer's mirror halves run 3 4 4 3, the bias's diode sits beside xmirror and xshift beside xout with dummies, the ADC follower's two replica followers sit symmetrically among its five output followers and its replica sinks beside its two diodes on nref and pdl, its reference current I_R is made in four rows above the input pair, and every row but the two of the 100 um self-cascode halves has dummies at both ends. ibn runs between vdd guards in every cell, and in vref_adc the buses of fo and fb never run side by side and adc_en has the outermost trunk, beside vss (design note, section 16). The ports are labelled on metal in each top cell, and in vref_core, vref_bias, vref_buf and vref_adc that metal reaches the cell's edge (in vref_trim, vcore and vdd end 0.50 and 0.75 um inside). The figures of the drawn cells are listed below (`signoff run` of each configuration, and layout/rules.py for the project's own measurement of LU.b and the wide-metal spacing).

| Cell | Size (um) | Area (um²) | Devices | DRC | LVS | Extracted wiring | Own rule measurement |
|---|---|---|---|---|---|---|---|
| vref_core | 70.36 x 168.80 | 11,877 | 42 with 6 dummies | 0 errors | match | 402 fF | no violation |
| vref_trim | 85.36 x 183.36 | 15,652 | 91 with 6 dummies | 0 errors | match | 607 fF | no violation |
| vref_bias | 120.58 x 41.29 | 4,979 | 17 MOS with 6 dummies, 3 cap_cmim | 0 errors | match | 107 fF | no violation |
| vref_buf | 201.89 x 38.71 | 7,815 | 20 MOS with 6 dummies, 2 cap_cmim | 0 errors | match | 240 fF | no violation |
| vref_adc | 178.99 x 148.59 | 26,596 | 64 MOS with 14 dummies, 5 cap_cmim | 0 errors | match | 1080 fF | no violation |

![vref_core](doc/layout_vref_core.png) ![vref_trim](doc/layout_vref_trim.png)

![vref_bias](doc/layout_vref_bias.png)

![vref_buf](doc/layout_vref_buf.png)

![vref_adc](doc/layout_vref_adc.png)

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). It is not part of this repository, and the project writes no check that it makes. Only a run that ends in SIGNOFF PASS is signed off. The five leaf-cell configurations end in SIGNOFF PASS. signoff/vref.toml is not signed off: the supply-step recovery stands unmet and recorded as out of reach, in signoff/pending with its figure and reason, which CI prints. signoff/crossings.toml is not signed off either: the bias start-up row fails at ss_lv_hot and ss_hv_hot and stands in signoff/pending. No `--release` run was made of this revision.

The sign-off run of vref.toml in CI on a clean clone of 53e286e, whose circuits, layouts, benches and measurement code this revision keeps, printed the lines below and ended in SIGNOFF OPEN, with the out-of-reach supply-step recovery as its one open row and the three planted faults caught. The results of section 2 come from the same run, and every figure equals that of the earlier runs on d5cc438 and 69cf253.

```
signoff 1.6c: vref (models, ihp-sg13g2); logs in build/signoff/vref
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the reference has no timing arcs, so its rows judge the benches and the Python model
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  spec         25 of 26 items passed, 1234 s
        fail supply_step_recovery: 2.39343 ms (at most 1) at slow_cold; 5 values from 0.1009 to 2.3934, 1 outside [open: 2.39 ms at slow_cold (limit 1 ms), every leaf cell extracted; 0.10 to 0.65 ms at the other corners. Out of reach in this revision after three recorded attempts (doc/attempts_supply_step/attempt_1.rst to attempt_3.rst): C/g at vcore is 1.1 to 1.3 ms, and a perfect shield of the trim wiring would give 0.97 ms at best (netlist emulation); the shielded array with a switch-driver rail that does not follow the step is left for a later revision. The peak row is met at every corner since ibn runs between vdd guards and the ADC follower's tail gate has its own cap to vdd (0.60 to 0.94%)]
        note: supply_current: the specification holds total supply current at typical, 1.2 V and 27 C only
        note: function_typ: this row holds the whole circuit at typical alone, and the row function holds it at every corner
        note: stretch row tc_trimmed_stretch, met: 47.1776 ppm/C (at most 60) at fs_hot vdd=1.2; 5 values from 7.2496 to 47.178
        note: stretch row noise_stretch, met: 16.5159 uVrms (at most 50) at slow_cold vdd=1.2; 5 values from 10.753 to 16.516
        note: stretch row supply_current_every_corner, met: 66.59608 nA (at most 100) at fast_hot; 5 values from 8.3772 to 66.596
        note: supply_step_peak: the step bench drives its own supply between 1.32 and 1.08 V, so the corner's supply is not used
        note: supply_step_recovery: the step bench drives its own supply between 1.32 and 1.08 V, so the corner's supply is not used
        note: supply_step_recovery is unmet and recorded as out of reach: doc/attempts_supply_step/attempt_1.rst, doc/attempts_supply_step/attempt_2.rst, doc/attempts_supply_step/attempt_3.rst
        note: adc_supply_current: the specification holds total supply current at typical, 1.2 V and 27 C only
        note: stretch row adc_supply_current_every_corner, met: 71.69471 nA (at most 100) at fast_hot; 5 values from 12.113 to 71.695
        note: bench adc: an operating point converged only by ngspice's transient fallback, so a node may float or be unsettled
        note: not run, as no row uses them: bias_op, cvcore, adc_dc, typmodel
        note: the project's own commands, whose figures are taken as printed: trim, leak, model
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 509 s
SIGNOFF OPEN vref (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

The configurations are listed below. CI runs all seven.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/vref.toml | models | every locked row and the project's rows, with every leaf cell extracted; includes signoff/vref.limits.toml, the locked copy of the specification's limits and corners |
| signoff/vref_core.toml | analog | DRC, LVS and extraction of vref_core, and one row on the core alone |
| signoff/vref_trim.toml | analog | DRC, LVS and extraction of vref_trim, one row on the array alone, and a planted layout fault |
| signoff/vref_bias.toml | analog | DRC, LVS and extraction of vref_bias, and I_B of the bias alone on its followers' gate load after an operating point and a 10 us ramp |
| signoff/vref_buf.toml | analog | DRC, LVS and extraction of vref_buf, its phase margin on its own 2 pF, and a planted layout fault |
| signoff/vref_adc.toml | analog | DRC, LVS and extraction of vref_adc, and its follower error alone on the idle ADC input |
| signoff/crossings.toml | models | the shortest benches of each block at nine crossings of process, supply, temperature and passives, and the sampling bench at the two where slow transistors meet 70 C |

The benches of vref.toml are listed below.

| Bench | Kind | Figures |
|---|---|---|
| top | transient, nominal code | follow_mv, vout_mv, vcore_mv, vgs3_mv, idd_na, ib_na |
| idd | transient, codes 0, nominal and 255 | idd_na (nominal code), idd_worst_na |
| line | supply swept 1.08 to 1.32 V | ls_pct_per_v, ib_na |
| loop | ac, loop broken at inn | pm_deg, ugf_hz, gain_db |
| offset | op, mismatch seeds | offset_mv |
| startup | 10 us, 1 ms and 10 ms ramps, codes 0, 240, nominal and 255, written by benches/startup_deck.py | settle_ms |
| bias_start | 10 us and 10 ms ramps from zero, I_B and the ADC follower's I_R against their settled values at the end of each 60 ms record, and the follower's start-up node | start_ms, ref_start_ms, start_mv, ib_fast_na, ir_fast_na |
| bias_loop | ac, both sides of ibn driven, the diode's admittance read from a copy | loop_peak, loop_dc, loop_margin_db |
| leak | command: deck written from the simulated netlist by benches/leak_deck.py, codes 0, nominal and 255 | leak_pct, gate_pct |
| step | 10 us supply steps between 1.32 and 1.08 V, codes 0, 31, nominal and 255 | step_peak_pct, step_recovery_ms |
| adc | two conversions at 1 kS/s on vadc with adc_en raised 2 ms ahead, codes 0, nominal and 255, largest step 0.2 us | sample_pct, quiet_pct, idd_na (nominal code), idd_worst_na |
| adc_loop | ac, ADC follower loop driven by a source in series between fb and inn, adc_en low and high | pm_deg |
| adc_offset | operating points in both modes, and with adc_en low under 2 nA drawn from and 0.5 nA sourced into vadc, each current swept up from zero; mismatch seeds | offset_mv, follow_mv, off_follow_mv, readout_out_pct, readout_in_pct |
| adc_dc | DC load sweeps of vout and vadc in both modes, no row (datasheet section 6.1) | output impedances and 0.1% loads |
| codestep | power-up, then eight trim code steps on a powered part at 30 ms (0 to 255, 255 to 0, 15 to 240, 240 to 15, 0 to 8, 0 to 128, 0 to 15, 7 to 8), settled outputs from the record | code_settle_ms, code_step_mv |
| trim | command: the production procedure from its candidates at 5 and 65 C with the committed typ model, and on the nominal sample all 256 codes for the all-codes search beside it, then 0 to 70 C at both codes; a mismatch sample reads its candidates and vout at 27 C | tc_ppm_per_c, vref_mv, code, codes_read, search_code, tc_search_ppm_per_c |
| model | command: block runs of units, trim array, follower and bias, the model fitted to them, the production procedure on transistors, 0 to 70 C at its code, mismatch draws and .noise | agree_mv, noise_uvrms, model_sigma_mv, model and transistor TC, device parameters |
| cvcore | op and ac at 100 Hz, three codes, no row | cvcore_low_pf, cvcore_nominal_pf, cvcore_high_pf |
| bias_op | op of the bias on its buffer, no row | ib_na, which remakes model/expected_ib.toml |

Every bench prints ib_na, read from a copy of the bias diode held at the voltages of vdd and ibn (ib_sense in benches/fixture.inc), and fails when I_B is under a tenth or over ten times the value in model/expected_ib.toml, so neither a bias resting at zero current nor one left in a false high-current state by ngspice's transient fallback can pass. vref_buf.toml and vref_adc.toml run the same guard on their benches. bias_start reads I_R in the same way from a copy of the ADC follower's reference diode on nref (ir_sense). Five faults are planted. Two are circuit slips carried into schematic and layout alike, so LVS still matches and the benches of vref.toml see them on the extracted cells: the buffer's output mirror gates on its output (tests/faults/buffer_mirror_gate_on_out.patch, caught by the function row at every corner) and one output sink of the ADC follower left out (tests/faults/adc_output_sink_missing.patch, caught by adc_follow). Every bottom unit of vref_trim drawn and netlisted at half width (tests/faults/trim_bottom_units_narrow.patch) is invisible to LVS and moves the model, and the model_agreement row catches it. Two are layout slips that LVS catches in the cell's own configuration: a trim unit wired to its neighbour bit (tests/faults/trim_unit_on_neighbour_bit.patch) and the buffer's 2 pF top plate left without its via (tests/faults/buffer_layout_load_via_missing.patch).

## 5. Use

The commands below are run from the repository root. They need ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 PDK under PDK_ROOT, signoff, make, and Python 3.11 with its venv module (Debian's python3-venv). The unit tests also pass on Debian's Python 3.13.

| Command | Does |
|---|---|
| `make` | the venv, the layouts, then every bench of vref.toml at typ, figures printed |
| `make test` | the venv, the layouts, unit tests (`python3 -m pytest -q tests`), the own rule measurement on every GDS, and `signoff run` of every configuration, as CI runs them |
| `make venv` | build/venv from requirements.txt, rebuilt whenever that file changes |
| `make layout` | the GDS of the five leaf cells in build/gds, and their PNGs in doc/ |
| `make rules` | layout/rules.py on every GDS (LU.b and wide-metal spacing) |
| `make nominal` | the production procedure at typ on the extracted cells, written into benches/nominal.inc |
| `make mismatch` | 30 seeds of the trim bench at slow_cold, sf_hot and fs_hot, each reading all codes, recorded in doc/mismatch.rst |
| `make readout` | the trim bench at the five corners with 2 nA drawn from vadc and with 0.5 nA sourced into it, recorded in the datasheet, section 5 |
| `make datasheet` | the datasheet plots in doc/ from the records of the last `make test` |
| `make note` | the device-pair sweeps and plots of the design note, into build/note |
| `bash .ci/run` | CI: installs make, patch and python3-venv, runs `make -k test`, checks that every run simulated the five extracted leaf cells, prints signoff/pending and the seven verdicts |

A whole `bash .ci/run` on a clean clone of 53e286e, whose circuits, layouts, benches and measurement code this revision keeps, with an empty HOME and nothing else running, took 38 min 11 s of wall time on eight cores and 170.6 CPU-minutes (`time`: user 169 min 1 s, sys 1 min 33 s). That misses both the 30 minutes that CI aims at and its budget of 100 CPU-minutes, and the miss stands in signoff/pending (ci_cpu_time): the trim bench takes about 66 of those minutes, the sampling bench 33 with its largest step of 0.2 us, the start-up bench 17 and the model bench 11. On the same machine the run of 4fbd957, before the ADC follower got its own reference, took 24 minutes and about 110 CPU-minutes. The run ended with exit status 0, the five leaf-cell configurations PASS and vref.toml and crossings.toml OPEN on their rows in signoff/pending. On two cores the same work needs at least 86 minutes of wall time. The Python packages that the code imports (numpy, scipy, matplotlib, pytest and klayout) are pinned in requirements.txt and installed from PyPI into build/venv, because Debian's own python3 refuses pip (PEP 668). The Makefile puts the venv's bin first on PATH, so its recipes and the benches and post scripts that signoff starts as plain `python3` all use the venv. The layouts are drawn by the klayout binary with its own Python.

## 6. Contents

The folders are listed below.

| Folder | Content |
|---|---|
| cells/ | vref_core, vref_trim, vref_bias, vref_buf, vref_adc and vref_top, one hand-written subcircuit a file |
| benches/ | ngspice decks, the trim, model and leak command benches, the leak and start-up deck writers, the pair sweep |
| layout/ | one klayout.db script for vref_core and vref_trim and one each for vref_bias, vref_buf and vref_adc, their kit-device helpers (kit.py), and the own measurement of LU.b and the wide-metal spacing |
| model/ | the model (vref.py), its block runs (blocks.py), device fits (devices.py) and netlist reading (netlist.py), the production procedure (production.py), the mismatch propagation (mismatch.py), the noise estimate (noise.py), the datasheet plots (plots.py), and the box TC, settling, code-step, supply-step, bias-guard and mismatch-spread measurements |
| signoff/ | locked limits copy, the seven configurations, pending |
| tests/ | pytest for the model, the production procedure and the own measurement code, cases/ with own inputs, faults/ with the planted faults |
| doc/ | datasheet, model and production trim, design note, design review, failure notes, leakage and supply-step attempts, crossings, mismatch, plots and layout pictures |
