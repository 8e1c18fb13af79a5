# ----------------------------------------------------------------------
# __init__.py    Kit table loader and grid arithmetic
# ----------------------------------------------------------------------

import importlib
import math

KNOWN = ("sky130", "sg13g2")

# Columns of a kit's JUNCTION table, a row for each device kind.
JUNCTION_COLUMNS = ("area_ff_um2", "perimeter_ff_um", "gate_edge_ff_um")

# Figures of a kit's MIM table given for each passive skew
MIM_BY_SKEW = ("area_ff_um2", "perimeter_ff_um")


class KitError(Exception):
    pass


class Kit:

    def __init__(self, module):
        self.name        = module.NAME
        self.signoff_kit = module.SIGNOFF_KIT
        self.grid_um     = module.GRID_UM
        self.dbu_um      = module.DBU_UM
        self.supply      = dict(module.SUPPLY)
        self.devices     = dict(module.DEVICES)
        self.simulation  = dict(module.SIMULATION)
        self.design      = dict(module.DESIGN)
        self.sweep       = getattr(module, "SWEEP", None)
        self.switch      = getattr(module, "SWITCH", None)
        self.driver      = getattr(module, "DRIVER", None)
        self.mim         = _mim(module.NAME, getattr(module, "MIM", None))
        self.passives    = getattr(module, "PASSIVES", None)
        self.coupling    = getattr(module, "COUPLING", None)
        self.extraction  = getattr(module, "EXTRACTION", None)
        self.wiring      = getattr(module, "WIRING", None)
        self.junction    = _junction(module.NAME, getattr(module, "JUNCTION", None))
        self.safe_operating_area = module.SAFE_OPERATING_AREA
        self.layers      = dict(module.LAYERS)
        self.labels      = dict(module.LABELS)
        self.pins        = dict(module.PINS)
        self.lef_layers  = dict(module.LEF_LAYERS)
        self.contact_path = list(module.CONTACT_PATH)
        self.metals      = list(module.METALS)
        self.rules       = dict(module.RULES)
        self.grid        = round(self.grid_um / self.dbu_um)

    # ------------------------------------------------------------------
    # Lookups
    # ------------------------------------------------------------------

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer entry '{name}'")
        return self.layers[name]

    def has_layer(self, name):
        return self.layers.get(name) is not None

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit {self.name} has no rule '{name}'")
        return self.rules[name]

    def first_metal(self):
        return self.metals[0][0]

    def metal_index(self, metal):
        names = [m for m, _ in self.metals]
        if metal not in names:
            raise KitError(f"kit {self.name} has no routing metal '{metal}'")
        return names.index(metal)

    # ------------------------------------------------------------------
    # Grid arithmetic
    # ------------------------------------------------------------------

    def dbu(self, um):
        """Micrometres to database units, rounded to the nearest grid step."""
        steps = round(um / self.grid_um)
        return steps * self.grid

    def dbu_up(self, um):
        """Micrometres to database units, rounded up to the grid."""
        steps = math.ceil(um / self.grid_um - 1e-9)
        return steps * self.grid

    def rule_dbu(self, name):
        return self.dbu_up(self.rule(name))

    def source_drain_dbu(self):
        """Widths of an inner and an outer source-drain strip of a finger row.

        A strip's contact sits centred, so the outer strip clears the gate
        and the diffusion end by the larger of the two rules.
        """
        size       = self.rule_dbu("contact.size")
        gate_space = self.rule_dbu("contact.gate_space")
        end        = self.rule_dbu("contact.diffusion_end")
        inner = 2 * gate_space + size
        outer = max(size + 2 * max(gate_space, end), self.rule_dbu("diffusion.past_gate"))
        return inner, outer

    def snap(self, value_dbu):
        return int(round(value_dbu / self.grid)) * self.grid

    def snap_up(self, value_dbu):
        return int(math.ceil(value_dbu / self.grid)) * self.grid


def _junction(name, table):
    """The JUNCTION table's rows as named columns, every figure checked."""
    if table is None:
        return None
    rows = {}
    for kind, row in table.items():
        if (not isinstance(row, tuple) or len(row) != len(JUNCTION_COLUMNS)
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                           and math.isfinite(v) and v >= 0 for v in row)):
            raise KitError(f"kit {name} JUNCTION row '{kind}' is not {len(JUNCTION_COLUMNS)} "
                           f"figures ({', '.join(JUNCTION_COLUMNS)})")
        rows[kind] = dict(zip(JUNCTION_COLUMNS, row))
    return rows


def _figure(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _mim(name, table):
    """The MIM table, its figures by passive skew and its side offset checked."""
    if table is None:
        return None
    if not isinstance(table, dict):
        raise KitError(f"kit {name} MIM is not a table of figures")
    area = table.get("area_ff_um2")
    if not isinstance(area, dict) or not area:
        raise KitError(f"kit {name} MIM area_ff_um2 is not a figure for each passive skew")
    for key in MIM_BY_SKEW:
        row = table.get(key)
        if (not isinstance(row, dict) or set(row) != set(area)
                or not all(_figure(value) and value >= 0 for value in row.values())):
            raise KitError(f"kit {name} MIM {key} is not a figure for each passive skew "
                           f"({', '.join(area)})")
    offset = table.get("side_offset_um")
    if isinstance(offset, dict):
        if set(offset) != set(area) or not all(_figure(value) for value in offset.values()):
            raise KitError(f"kit {name} MIM side_offset_um is not a figure for each passive skew "
                           f"({', '.join(area)})")
    elif not _figure(offset):
        raise KitError(f"kit {name} MIM side_offset_um is not one figure or one for each "
                       f"passive skew")
    return dict(table)


def side_offset_um(table, passive):
    """A MIM table's side offset at a passive skew, from one figure or one per skew."""
    offset = table["side_offset_um"]
    return offset[passive] if isinstance(offset, dict) else offset


def load(name):
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}': known kits are {', '.join(KNOWN)}")
    module = importlib.import_module(f"huetap.kits.{name}")
    return Kit(module)
