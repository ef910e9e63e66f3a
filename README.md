# Molar-Trim: trimmed 2T voltage reference for IHP SG13G2

Molar-Trim is a hard IP voltage reference for the sensor front end and ADC of a battery-powered patch chip in IHP SG13G2. It runs from 1.08 to 1.32 V over 0 to 70 C, draws 8.3 nA at typical, and gives about 176 mV at vout after a two-temperature production trim (schematic, sign-off run of section 2). Its core is a two-transistor reference: a gate-grounded sg13_lv_nmos under a cascode feeds its subthreshold current into diode-connected sg13_hv_pmos units, and the width ratio, set by four top and four bottom trim bits, sets the temperature coefficient. A gate-tunnelling nanoampere bias feeds a PMOS-input five-transistor OTA, which buffers the core node onto a 2 pF cap_cmim.

This is the first complete circuit: every block is transistors, judged at the five locked corners on the schematic. The layouts of vref_core and vref_trim, the Python model, the planted faults and the datasheet are not built yet, and signoff/pending lists them.

## 1. Block diagram

The blocks are hand-written SPICE subcircuits in cells/, all on the one supply.

    vdd ─────┬──────────────┬─────────────────┬──────────────┐
             │              │                 │              │
        ┌────┴─────┐  ┌─────┴─────┐     ┌─────┴────┐   ┌─────┴─────┐
        │vref_core │  │ vref_trim │     │vref_bias │   │ vref_buf  │
        │ 12 + 12  │  │ 8-4-2-1   │     │ gate     │──►│ hv PMOS   │── vout
        │ units,   │  │ top and   │     │ tunnel,  │ibn│ pair, hv  │   │
        │ cascoded │  │ bottom    │     │ start-up │   │ mirror    │ ═╧═ 2 pF
        └────┬─────┘  └─────┬─────┘     └──────────┘   └─────▲─────┘  cap_cmim
             │   vcore      │                                │
             └──────────────┴────────────────────────────────┘
                  tmod[3:0], bmod[3:0] static CMOS levels

The ports of vref_top are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vout | output | buffered reference, 2 pF cap_cmim inside the IP |
| tmod3..tmod0 | input | top trim bits, 1 connects a unit group of weight 8, 4, 2, 1 |
| bmod3..bmod0 | input | bottom trim bits, 1 connects a unit group of weight 8, 4, 2, 1 |

Trim pins must sit at a rail from power-up. The nominal code (benches/nominal.inc, tmod 11 and bmod 11) is the production choice at typical.

## 2. Results

The figures below come from the sign-off run of this revision (`make test`, which runs `signoff run signoff/vref.toml`), schematic, with estimated wire loads and the kit's junction areas. Nothing has been extracted yet, although several rows ask for the extracted core.

| Row | Limit | typ | slow_cold | fast_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Trimmed TC, 0 to 70 C at 1.2 V (ppm/C) | ≤ 150 | 29.7 | 39.1 | 26.5 | 10.3 | 95.7 |
| Trimmed vout at 27 C, 1.2 V (mV) | reported | 176.0 | 171.5 | 170.5 | 146.7 | 195.1 |
| Trim code, tmod/bmod | | 11/11 | 11/15 | 8/10 | 12/15 | 5/12 |
| Trimmed vout sigma, 30 seeds (mV) | ≤ 3.5 | 1.45 | | | | |
| Buffer offset sigma, 30 seeds (mV) | ≤ 2.0 | 1.08 | | | | |
| Line sensitivity, 1.08 to 1.32 V (%/V) | ≤ 1.0 | 0.18 | 0.15 | 0.28 | 0.24 | 0.24 |
| Supply current (nA) | ≤ 40 at typ, stretch ≤ 100 | 8.3 | 2.3 | 64.8 | 12.8 | 22.9 |
| Buffer phase margin, 2 pF (deg) | ≥ 50 | 78.5 | 81.2 | 79.0 | 80.0 | 79.9 |
| Start-up, vout within 1% (ms) | ≤ 20 | 0.70 | 4.44 | 0.25 | 0.41 | 1.75 |
| Core leakage, worst code (%) | ≤ 1.0 | **1.40** | **9.51** | 0.22 | 0.26 | 0.85 |
| Bias start-up, I_B within 10% (ms) | ≤ 5 | 0.83 | 2.26 | 0.44 | 0.56 | 1.92 |
| Follower error, vout - vcore (mV) | ≤ 2 typ, ≤ 5 | 0.08 | 0.08 | 0.08 | 0.15 | 0.02 |
| Bias current I_B (nA) | reported | 0.49 | 0.22 | 1.06 | 0.50 | 0.14 |
| Model agreement (mV) | ≤ 1.0 | not built | | | | |
| Noise 0.1 to 10 Hz (uVrms) | stretch ≤ 50 | not built | | | | |

Core leakage is missed at code 0 at typ and slow_cold, because the fifteen off top units tunnel through their gate overlap (doc/attempts_core_leakage.rst). The trimmed TC misses the stretch of 60 ppm/C at fs_hot. Both stand in signoff/pending.

## 3. Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help`). It is not part of this repository, and the project writes no check that it makes. Only a run that ends in SIGNOFF PASS is signed off. This revision ends in SIGNOFF OPEN: every failing item stands in signoff/pending with its figure and reason, and CI prints that list.

The configuration is signoff/vref.toml (kind models). It includes signoff/vref.limits.toml, the locked copy of the specification's limits and corners, and lists the four leaf blocks and the benches below.

| Bench | Kind | Figures |
|---|---|---|
| top | transient, nominal code | follow_mv, vout_mv, vcore_mv, vgs3_mv, idd_na, ib_na |
| idd | transient | idd_na |
| line | supply swept 1.08 to 1.32 V | ls_pct_per_v, ib_na |
| loop | ac, loop broken at inn | pm_deg, ugf_hz, gain_db |
| offset | op, mismatch seeds | offset_mv |
| startup | 100 us ramp, codes 0, nominal and 255 | settle_ms |
| bias_start | 10 us and 10 ms ramps | start_ms |
| leak | op, codes 0, nominal and 255, generated by benches/leak_deck.py | leak_pct, gate_pct |
| trim | command: all 256 codes at 5 and 65 C, then 0 to 70 C at the chosen code | tc_ppm_per_c, vref_mv, code |

Every bench prints ib_na and fails when I_B is under a tenth of the value in model/expected_ib.toml, so a bias resting at zero current can't pass.

## 4. Use

The commands below are run from the repository root. They need ngspice 45, the IHP SG13G2 PDK under PDK_ROOT, signoff, Python 3.11 with numpy, scipy, matplotlib and pytest, and make.

| Command | Does |
|---|---|
| `make` | every bench at typ, figures printed |
| `make test` | unit tests (`python3 -m pytest -q tests`) and `signoff run signoff/vref.toml`, as CI runs them |
| `make nominal` | the production search at typ, written into benches/nominal.inc |
| `make note` | the device-pair sweeps and plots of the design note, into build/note |
| `bash .ci/run` | CI: installs the packages, runs `make test`, prints signoff/pending |

A whole sign-off run takes about six minutes on eight cores. The Python packages come from PyPI under the names that the code imports, and no substitute package was needed.

## 5. Contents

The folders are listed below.

| Folder | Content |
|---|---|
| cells/ | vref_core, vref_trim, vref_bias, vref_buf and vref_top, one hand-written subcircuit a file |
| benches/ | ngspice decks, the trim command bench, the leak deck and its generator, the pair sweep |
| model/ | production trim choice, box TC, settling and bias-guard measurements |
| signoff/ | locked limits copy, vref.toml, pending |
| tests/ | pytest for the own measurement code, cases/ with own inputs |
| doc/ | design note, design review, failure notes, leakage attempts, plots |
