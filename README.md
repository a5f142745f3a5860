# invref

invref is a unity-gain reference buffer hard macro for the baseband ADC of a 2.4 GHz radio, on IHP SG13G2 at 1.2 V (sg13_lv devices). It follows a 0.65 to 0.85 V reference tap, fed through 5 kOhm, into the 2 pF reference input of the ADC, and settles each 0.2 V kick within the sample. The amplifier is a two-stage Miller OTA (NMOS pair, PMOS mirror, PMOS common-source driver, Cc in cap_cmim through Rz in rppd). Its bias comes from a constant-gm beta multiplier whose resistor is the same rppd as Rz, so the bandwidth and the zero follow one resistor over process and temperature instead of kT/q. An NMOS cascode on the second stage's current source, with its gate vcn from a branch of the bias, holds the loop gain at 55 dB up to the top of the input range at the four signed-off corners (datasheet, Known limitations). A test mode shows a 1:10 copy of the tail current, or the bias voltage, at the ATEST pin.

```
            VDD ──┬─────────────────┬──────────────────────────┐
                  │                 │                          │
           ┌──────┴─────┐ vbn, vcn ┌┴───────────────┐          │
           │ invref_bias├─────────►│ invref_ota     ├──► VOUT ─┼── 2 pF (ADC)
           │ beta mult. │  VIN ───►│ inp  M1-M8     │          │
           │ + start-up │  VFB ───►│ inn  Cc, Rz    │          │
           └────────────┘          └────────────────┘          │
                 vbn │                                         │
           ┌─────────┴──┐ drain ┌─────────────┐                │
           │invref_itest├──────►│ invref_tmux ├──► ATEST       │
           │ 3 units +  │ vrep─►│ two TGs     │                │
           │ cascode    │       └──────▲──────┘                │
           └────────────┘              │ enables               │
           EN, TEST, SEL ────►┌────────┴────┐                  │
                              │ invref_tctl │                  │
                              └─────────────┘                  │
            VSS ───────────────────────────────────────────────┘
```

The loop closes outside the macro: VFB is tied to VOUT at the load. EN powers the macro down between packets: with EN low the decoder turns the bias mirror off, pulls its NMOS gates and the start-up node to VSS and the core's x1 to VDD, and opens ATEST, so the macro draws only leakage. The decoder also switches the bias's vbn replica leg, which runs only while TEST and SEL are high.

## Results

Worst figure over the four corners of the specification (typical, slow_hot, slow_cold, fast_cold), made by `signoff run signoff/invref.toml` (the run CI makes), which ends SIGNOFF PASS. The four analog blocks (the core invref_ota with Cc and Rz, the bias, the test-current copy and the test mux) are drawn, and every circuit figure below comes from their extracted netlists inside the whole circuit ("extracted blocks"), with the decoder as the routed netlist of the stock flow. Each route of the top level is one capacitor, taken from the extracted macro where the earlier estimate was more than half off (doc/notes, Route loads of the extracted macro). The UGF row is judged once more on the extraction of the whole macro (`signoff run signoff/invref_macro.toml`, "extracted macro"). The model row compares the Verilog-A model, with parameters measured on the extracted core at the same corner, against the transistors. The per-corner table is in doc/datasheet.rst.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Loop unity-gain frequency into 2 pF | ≥ 40 MHz | 44.2 MHz | slow_hot | extracted blocks |
| Loop unity-gain frequency into 2 pF, whole macro | ≥ 40 MHz | 44.2 MHz | slow_hot | extracted macro |
| Loop phase margin | ≥ 50 deg | 55.2 deg | fast_cold | extracted blocks |
| DC loop gain at 0.75 V | ≥ 55 dB | 60.2 dB | slow_hot | extracted blocks |
| DC loop gain at 0.65 V (our own) | ≥ 55 dB | 62.8 dB | slow_hot | extracted blocks |
| DC loop gain at 0.85 V (our own) | ≥ 55 dB | 55.7 dB | slow_hot | extracted blocks |
| 1 % settling, rising, typical | ≤ 25 ns | 12.8 ns | typical | extracted blocks |
| 1 % settling, falling, typical | ≤ 25 ns | 13.8 ns | typical | extracted blocks |
| 1 % settling, rising | ≤ 35 ns | 15.0 ns | slow_cold | extracted blocks |
| 1 % settling, falling | ≤ 35 ns | 16.9 ns | slow_cold | extracted blocks |
| Input offset, one sigma, 30 samples (mean 1.49 mV) | ≤ 4 mV | 2.00 mV | typical | extracted blocks |
| Test-current copy error | within ±5 % | -0.43 % | fast_cold | extracted blocks |
| Supply power | ≤ 0.4 mW | 0.342 mW | typical | extracted blocks |
| Start-up after the supply ramp | ≤ 10 us | 0.51 us | slow_hot, 100 ns ramp | extracted blocks |
| Wake-up, EN rising to VOUT within 2 mV (our own) | ≤ 2 us | 0.42 us | slow_hot | extracted blocks |
| Supply current with EN low, target at typical (our own) | ≤ 1 uA | 0.028 uA; worst corner 0.14 uA (slow_hot) | typical | extracted blocks |
| rep above VDD after EN falls with the readout on (our own) | ≤ 50 mV | 19.2 mV | fast_cold | extracted blocks |
| M7 and its cascode above saturation (our own) | ≥ 50 mV | 134 and 95 mV | slow_hot | extracted blocks |
| PSRR from VDD at 1 MHz (stretch) | ≥ 30 dB | 33.4 dB | slow_hot | extracted blocks |
| Unity-gain frequency (stretch) | ≥ 50 MHz | 44.2 MHz, missed | slow_hot | extracted blocks |
| Model 1 % settling against transistors, rising | within ±15 % | +6.0 % | fast_cold | model against extracted blocks |
| Model 1 % settling against transistors, falling | within ±15 % | +1.3 % | typical | model against extracted blocks |
| Decoder bench failures and unknown outputs after reset | 0 | 0 and 0 | | RTL and routed netlist |
| Decoder routing and DRC violations | 0 | 0 | | routed decoder |
| Decoder setup and hold slack, slow and fast, 5 % derate | ≥ 0 ns | 5.28 and 0.67 ns | slow, fast | routed decoder |

The figure of merit UGF·CL/P with the 2 pF load is 320 MHz·pF/mW at typical and 252 MHz·pF/mW at slow_hot, the lowest corner (datasheet, Results). The supply current with EN low is a target at typical; it is 0.14 uA at worst over the four signed-off corners (slow_hot) and 1.16 to 1.24 uA at the fast and hot crossings (ff, 105 C, `make crossings` outside CI, extracted core with the other blocks from their schematics). EN, TEST and SEL are CMOS inputs that must be driven to a rail: left at mid-rail they draw up to 68 uA (datasheet, Pins).

Each drawn block is signed off alone by its own configuration with zero DRC errors, an LVS match and its locked row on its own extraction (SIGNOFF PASS): the core measures 5843 um2, the bias 4719 um2, the copy 827 um2 and the mux 98 um2, and the decoder's routed die 19.2 by 22.68 um (435 um2), 11922 um2 in all, 58 % of the macro (datasheet, Layout). The phase margin stays at 50 deg up to a load of 2.91 pF at fast_cold and 4.19 pF at typical, and the supply rejection falls from 35 dB at 1 MHz to 3 dB at 40 MHz (`make curves`, extracted core with the other blocks from their schematics; datasheet, Load capacitance and Supply rejection). Items still open, with their reasons, are listed in signoff/pending, which CI prints: two stretch rows (the 50 MHz UGF and the tail's headroom at 0.65 V), the loop gain at 0.85 V at the hot low-supply crossings outside CI and the model's kickback agreement at typical. Kickback sequences of 4000 samples at 40 MS/s on the model, its parameters extracted at each input level, with 20 samples on the transistors beside them, are recorded in the datasheet (`make -j2 kickback`, not gated): at 100 fC every kick is back within 0.1 mV in 15.6 to 17.8 ns, and the residual at the next sample is at most 7.5 uV (model, slow_cold). At typical the model's residual is 43 to 69 % smaller than the transistors', which is listed.

## The macro

![invref macro](doc/plots/invref_layout.png)

invref is one cell, 187.0 um by 109.7 um (20514 um2). layout/invref.tcl places the four drawn blocks and the decoder's routed die and wires them with straight metal: the core on a routing channel along the bottom edge, the copy left of its current-source array and the bias right of it, each with its units level with the M5 rows, and the decoder and mux under the bias beside its control pins. `make macro` writes build/layout/invref.gds and its LEF abstract build/layout/invref.lef (CLASS BLOCK, obstructions over all but the pins), which are not committed. `signoff run signoff/invref_macro.toml` signs the macro off as one cell (SIGNOFF PASS): zero DRC errors, an LVS match of the whole macro with the decoder's standard cells, the LEF check, and the locked UGF row at the four corners on the extracted macro, 44.2 MHz at slow_hot to 67.8 MHz at fast_cold. VFB and VOUT sit side by side on the bottom edge and are tied together at the ADC's reference pin.

<!-- pin table: generated by tools/lef_pins.py from the LEF of make macro -->
| Pin | Direction | Use | Layer | Edge | Position (um) | Width (um) |
|---|---|---|---|---|---|---|
| VDD | inout | power | Metal5 | top, full width | y = 106.10 to 109.10 | 3.00 |
| VSS | inout | ground | Metal5 | bottom, full width | y = 0.50 to 3.50 | 3.00 |
| VIN | input | analog | Metal3 | left | y = 74.88 to 75.17 | 0.29 |
| VFB | input | analog | Metal2 | bottom | x = 96.30 to 96.70 | 0.40 |
| VOUT | output | analog | Metal2 | bottom | x = 98.34 to 99.86 | 1.52 |
| SEL | input | signal | Metal2 | bottom | x = 118.10 to 118.30 | 0.20 |
| TEST | input | signal | Metal2 | bottom | x = 118.80 to 119.00 | 0.20 |
| EN | input | signal | Metal2 | bottom | x = 119.50 to 119.70 | 0.20 |
| ATEST | inout | analog | Metal2 | bottom | x = 141.80 to 142.60 | 0.80 |
<!-- end of pin table -->

| View | File | Source |
|---|---|---|
| Layout | build/layout/invref.gds | `make macro` |
| Abstract | build/layout/invref.lef | `make macro` |
| Verilog view | views/invref.v | hand-written black box with every pin and the supplies, checked by tests/test_macro_views.py against the LEF and the subcircuit |
| SPICE netlist | circuits/invref.spice and the block subcircuits | hand-written; the decoder's generated from its routed netlist |
| Model | model/invref.va | Verilog-A, parameters from the extracted core |
| Datasheet | doc/datasheet.rst | figures from the runs it names |

## Getting started

The project needs ngspice 45, OpenVAF, Magic, KLayout and its Python module (klayout.db), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification at every corner; only a run that ends in SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. On a fresh machine, these two commands set up the Python packages (numpy, scipy, matplotlib, pytest) and do the work:

```
make typical    # the whole circuit at the typical corner, printing its table
make test       # builds the gm/ID tables and passes the tests
```

`make typical` runs the runs of every bench side by side on the machine's cores (`JOBS`, all of them by default). On a fresh clone of commit 1661344 on 8 cores, `time make typical` took 1 min 27 s, the Python set-up, the four blocks' layouts and the model included. Each bench's largest time step is chosen from what it measures, and the model bench runs its four block runs and its transistor step side by side (doc/notes, Time budget of make typical); the step bench, the longest run, takes about 32 s.

`make all` also compiles the Verilog-A model (build/model/invref.osdi) and runs the decoder through the stock flow (`make flow`, into build/flow), whose final netlist gives circuits/invref_tctl.spice. `make layout` draws the four analog blocks (build/layout/CELL.gds for invref_ota, invref_bias, invref_itest and invref_tmux), which the sign-off needs, `make macro` assembles them with the decoder's routed die into build/layout/invref.gds and its LEF (it needs `make flow` first), and `make kit_rules` measures the LU.b and wide-metal spacing rules on each block and the macro with our own script. `make signoff` runs the whole sign-off (all corners and the planted faults), as `.ci/run` does in CI for signoff/invref.toml, each block's own configuration (signoff/invref_ota.toml, invref_bias.toml, invref_itest.toml, invref_tmux.toml), which judges the block's DRC, LVS and its locked row on its own extraction, and the macro's (signoff/invref_macro.toml). `make pins` rewrites the pin tables of the datasheet and this README from the LEF, and `make route-loads` compares the top level's route loads with the extracted macro. Other targets, outside CI: `make sizing` prints the sizing script's per-corner predictions, `make -k -j4 crossings` runs the corners outside the signed-off four (a corner that misses a row fails its job after all its benches ran), `make mismatch` the 30 fixed-seed samples of the loop, copy and power benches, `make ramps` the start-up at further supply ramps, `make -j2 kickback` the kickback sequences on the model and the transistors, `make curves` the phase margin against load (typical and fast_cold) and the PSRR against frequency (typical and slow_hot) with their plots, `make logic` the decoder's testbench alone, `make plots`, `make layout-plot` and `make results` remake the datasheet's curves, layout picture and table.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, hand-written but for the generated invref_tctl.spice, and the top level invref.spice |
| layout/ | the Magic scripts that draw the core, the bias, the copy and the mux, one a block, and the top-level script that assembles the macro |
| views/ | the macro's black-box Verilog view |
| model/ | the Verilog-A model of the core and its wrapper as the top level |
| rtl/ | the decoder in SystemVerilog |
| flow/ | the stock-flow script of the decoder, its configuration and constraints |
| benches/ | plain ngspice testbenches, one a figure group, and the decoder's Icarus testbench in benches/logic/ |
| invref/ | measurements (settling, start-up, kickback), model parameter extraction and the model, logic and flow commands |
| tools/ | gm/ID table builder, sizing script, kit-rule check, layout fix and picture, LEF pin table, route loads, mismatch summary, datasheet table and plots |
| signoff/ | the sign-off configurations (the whole circuit, each drawn block and the macro), the copies of the locked limits, and the pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, notes on design failures |
