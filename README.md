# huetap

huetap is an on-chip probe for substrate and return-ground bounce, placed
beside a converter on SKY130 or SG13G2. A PMOS source follower in its own
n-well buffers the substrate pick-up, a bootstrapped NMOS switch samples
it, and a MIM capacitor holds it. One klayout.db generator draws the
layouts for both kits from a rules table for each kit.

## 1. Commands

The two commands below build and test the project from a fresh clone.

| Command | Action |
|---|---|
| `make` | Sizes each block, writes its design record, netlists and layouts into build/ |
| `make test` | Runs the unit tests, the ring check on every layout, then `signoff run` on each configuration |

Before the first run, copy the locked specification beside the project
with `rsync -rl --exclude pending ../shared/lock/ .`, as .ci/run does.

## 2. Tools

The project needs the tools below on the machine.

| Tool | Use |
|---|---|
| `signoff` | DRC, LVS, extraction, corner simulation and faults of every block |
| ngspice | Device sweeps, benches and the hand check of the sizing |
| Python 3.11 with klayout and numpy | Generator, sizing, netlist writer and the ring check |
| PDK_ROOT with sky130A | Device models and rules |

The sign-off is the `signoff` command. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN still has
rows in signoff/pending, which lists every row, fault and view not yet
built or not yet met, with its reason.

## 3. Layout

The repository is laid out as below.

| Path | Contents |
|---|---|
| huetap/kits/ | Rules table and device constants for each kit |
| huetap/primitives/ | Layout primitives (mosfet, tap, via stack, guard ring, n-well ring) |
| huetap/blocks/ | Block generators |
| huetap/sizing.py, huetap/netlist.py | Sizing and the netlist writer |
| huetap/checks/ | The ring check |
| benches/ | ngspice benches |
| netlists/ | Committed schematic netlists, held equal to the rebuilt ones |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| tests/ | Unit tests, own cases, fixtures and fault patches |
| tools/ | Generators of committed data |
| doc/ | Design review table |
