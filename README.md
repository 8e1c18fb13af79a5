# huetap

huetap is an on-chip probe for substrate and return-ground bounce, placed
beside a converter on SKY130 or SG13G2. A PMOS source follower in its own
n-well buffers the substrate pick-up, a bootstrapped NMOS switch samples
it, and a MIM capacitor holds it. One klayout.db generator draws the
layouts for both kits from a rules table for each kit.

HOLD drives at most 30 fF of external load, which is the input device and
route of the release 2 comparator. The track figures are sized and
simulated at that load.

## 1. Commands

The two commands below build and test the project from a fresh clone.

| Command | Action |
|---|---|
| `make` | Creates the project's Python environment in build/venv when it is missing, then sizes each block and writes its design record, netlists, layouts, views and datasheets into build/ |
| `make test` | Runs the unit tests, the strobe sequencer's checks, the ring check on the follower and sampler layouts, the stress bench on both kits' samplers, then `signoff run` on both kits' configurations side by side, then the figures test and the model comparison, all in that environment |

The environment holds the package with its test extras, installed from
PyPI by pip. Nothing else is installed by hand.

The committed files signoff/*.limits.toml are the project's copy of the
locked specification, and `signoff run` compares them with the lock
wherever a lock is present. When the specification changes,
`make lock LOCK=folder` copies the lock folder over them, and the copy is
then committed.

## 2. Tools

The project needs the tools below on the machine.

| Tool | Use |
|---|---|
| `signoff` | DRC, LVS, extraction, corner simulation and faults of every block |
| ngspice | Device sweeps, benches and the hand check of the sizing |
| Magic, Netgen and KLayout | Called by `signoff` for extraction, LVS and DRC |
| Python 3.11 or newer, as `python3`, with its venv module | Creates build/venv for the generator, sizing, netlist writer, ring check and tests |
| PDK_ROOT with sky130A and ihp-sg13g2 | Device models and rules |
| xschem | Loads the sampler's symbol in the symbol test |
| OpenVAF (`openvaf`) | Compiles the Verilog-A model for ngspice |
| Icarus Verilog (`iverilog`, `vvp`) | Builds and runs the Verilog copy of the strobe sequencer |

The commands expect the Debian packages make, patch and iverilog, and
python3-venv where `python3` is the system Python. `make lock` also needs rsync.

The stress bench is the project's own check of the voltage across
every device terminal pair and of junction forward bias, which `signoff`
does not judge. Each pair is held to the limit that the kit's model
cards state (1.6 V on every pair of the SG13G2 LV devices), and to the
highest supply where the kit states none (1.98 V on SKY130). A stress
failure that signoff/pending lists as a miss does not stop `make test`,
and a listed miss that passes does.

The bias check is a command bench of the SG13G2 configuration. It reads
the follower current at the hold-state operating point of the extracted
sampler and prints its error against the design record, which the row
follower_bias holds within 20 %.

Two runs are made outside CI, and their results are committed. The
crossing run, `build/venv/bin/python tools/crossings.py --kit KIT --out
doc/crossings_KIT.rst`, runs each row bench once on the extracted
netlists at 32 crossings of process, temperature, supply and passives
and writes the table. The characterisation,
`build/venv/bin/python tools/characterise.py`, reads a whole sign-off
run and a linearity run with the bootstrap capacitor fault, runs the
pedestal at three supplies, and writes huetap/kits/KIT_characterised.json,
which the design record carries.

The leakage trace, `build/venv/bin/python tools/leakage_paths.py --kit
sg13g2 --run build/signoff/sampler_sg13g2.sim.droop --out
huetap/kits/sg13g2_leakage.json`, reads every device current on HOLD
and on the switch midpoint halfway through the droop window, on the
extracted sampler at ff_cold_high and 125 C with IN at -160 mV. It runs
after `signoff sim signoff/sampler_sg13g2.toml droop --corner
ff_cold_high --samples 0`, and the sizing sizes CREF on what it writes.
Like the wiring table, it is a calibration and is traced again whenever
the switch or its floorplan changes.

The strobe sequencer is a testbench part that steps the sampler's hold
edge in 100 ps steps after the aggressor trigger. `make sequencer`, part
of `make test`, runs its XSPICE benches and its Verilog copy in Icarus on
the same stimulus files, compares every edge of TRIG, TRACK and the step
code within 1 ps, and judges every step of the delay line up to code 511.
The stimulus files are written by tools/sequencer_stimulus.py. The
rebuild bench of each kit's configuration runs the sequencer against the
extracted sampler, and its rows hold the fit of the rebuilt waveform to
its tracked reference.

The sign-off is the `signoff` command. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN still has
rows in signoff/pending, which lists every row, fault and view not yet
built or not yet met, with its reason.

## 3. Layout

The repository is laid out as below.

| Path | Contents |
|---|---|
| huetap/kits/ | Rules table, design choices, sweep biases and device constants for each kit |
| huetap/primitives/ | Layout primitives (mosfet, tap, via stack, guard ring, n-well ring, MIM array, common-centroid mirror and pair, and the grid router with its Manhattan wires) |
| huetap/blocks/ | Block generators (follower, switch, cap_array, sampler) |
| huetap/sizing.py, huetap/netlist.py, huetap/junctions.py | Sizing, the netlist writer and the source and drain junctions that both count |
| huetap/checks/ | The ring check, the stress bench, the bias check, the track AC check, the LEF access check and the strobe sequencer's edge comparison and step linearity |
| huetap/views/ | Symbol, LEF, Verilog-A and datasheet writers |
| huetap/measure/ | Fourier figures that the track and linearity benches print after their runs, the noise split and held spread of the noise bench, the coupling to HOLD read from the extracted sampler, and the rebuild bench's fit |
| benches/ | ngspice benches, the strobe sequencer of XSPICE models (sequencer.cir) with its Verilog copy and Icarus testbench (sequencer.v, sequencer_tb.v), and the stimulus files that both read |
| netlists/ | Committed schematic netlists, held equal to the rebuilt ones |
| views/ | Committed symbol, LEF and Verilog-A model of the sampler for each kit, and the values file that the model and datasheet are built from |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | Unit tests, own cases, fixtures and fault patches |
| tools/ | Generators of committed data, such as the device sweep with the bias mirror's mismatch, the junction, gate, MIM and line-pair capacitances, the extracted wiring of the kit tables, the leakage paths out of HOLD, the crossing tables, the characterised figures, the sequencer stimulus files and the rebuild plot |
| doc/ | Datasheets of both kits with their plots, the strobe sequencer's datasheet, the design review table and the crossing tables of both kits |

## 4. Views

Each kit's sampler has the views in the table below. `make` writes each
into build/, and `make views` copies the rebuilt ones over the committed
ones after a deliberate change. The symbol, LEF, model and datasheet are
held equal to the rebuilt ones by the sign-off runs' rebuilt check.

| View | Committed | Written from | Also held by |
|---|---|---|---|
| Schematic netlists | netlists/KIT/*.spice | the design record, by huetap.netlist | LVS |
| xschem symbol | views/KIT/sampler.sym | the cell's ports, by huetap.views.symbol | the symbol test, which loads it in xschem |
| LEF | views/KIT/sampler.lef | the layout's boundary, pins and metal, by huetap.views.lef | the sign-off lef check, and the LEF access test, in which every pin reaches the boundary on its own layer or is open from above |
| Verilog-A model | views/KIT/sampler.va | views/KIT/values.json, by huetap.views.veriloga | the model comparison |
| Datasheet | doc/sampler_KIT.rst and doc/figures/ | views/KIT/values.json and huetap/kits/KIT_characterised.json, by huetap.views.datasheet | the figures test |

The values file views/KIT/values.json holds the figures of one named
sign-off run and of a run of the pedestal bench at tt, and names both.
After a design change, make those runs, then write the file again with
`build/venv/bin/python tools/values.py --kit KIT --run
build/signoff/sampler_KIT --run-name "..." --sim
build/signoff/sampler_KIT.sim.pedestal --sim-name "..." --record
build/KIT/record.json --out views/KIT/values.json`, and run `make views`.

After `signoff run`, `make test` runs two checks of its own. The figures
test, `python -m huetap.checks.figures`, fails when a figure of the
committed values file is missing from the run's report.json or has moved
past its stated tolerance. The model comparison, `python -m
huetap.checks.model`, runs the compiled model through the track, hold,
droop and pedestal benches at tt and fails where a figure differs from
the extracted sampler's by more than its stated tolerance.
