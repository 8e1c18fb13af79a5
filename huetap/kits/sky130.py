# ----------------------------------------------------------------------
# sky130.py    Layers, rules and devices of SKY130
# ----------------------------------------------------------------------

NAME        = "sky130"
SIGNOFF_KIT = "sky130"
GRID_UM     = 0.005
DBU_UM      = 0.001

# ----------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------

SUPPLY = {
    "vdd_nominal": 1.8,
    "vdd_low":     1.62,
    "vdd_high":    1.98,
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# An instance without ad and pd has no source or drain area in the models.
DEVICES = {
    "pmos":        "sky130_fd_pr__pfet_01v8",
    "nmos":        "sky130_fd_pr__nfet_01v8",
    "mim":         "sky130_fd_pr__cap_mim_m3_1",
    "mos_element": "X",
    "mos_units":   "um",
    "mim_units":   "um",
    "default_strip_um": None,
}

SIMULATION = {
    "library":   "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
    "sections":  {"tt": "tt", "ss": "ss", "ff": "ff"},
    "init":      ["set ngbehavior=hsa"],
    "spiceinit": None,
    "environment": {},
    "passives":  None,
}

# The 1.8 V models state no safe operating area.
SAFE_OPERATING_AREA = None

# ----------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------

DESIGN = {
    "finger_w_um":       5.0,
    "follower_l_um":     0.15,
    "mirror_lengths_um": [0.5, 1.0, 1.5, 2.0],
    "switch":            {"w_um": 3.0, "l_um": 0.15, "fingers": 2},
    "density_ua_um":     4.0,
}

# Source and drain junctions per drawn area, per perimeter past the gate
# edges and per gate edge: tools/junction_caps.py, ss at 125 C, 0.7 V reverse.
JUNCTION = {
    #        area_ff_um2  perimeter_ff_um  gate_edge_ff_um
    "nmos":  (1.192,       0.04216,         0.1762),
    "pmos":  (0.6402,      0.08728,         0.1764),
}

# ----------------------------------------------------------------------
# Switch and capacitors
# ----------------------------------------------------------------------

# Wiring on the track path's nets in fF, which the hand figures add:
# tools/wiring_caps.py on the extracted sampler of commit f64f22e, with
# CH over the pocket, MF and MB at 13 fingers and the mirror at L 1.5 um.
# BOT sits on S through MBIN while tracking.
WIRING = {
    "S":     49.9,
    "BOT":   45.3,
    "HOLD":  22.9,
    "M":     13.7,
}

# Switch fingers stay at 3 um: an nfet finger of 5 to 7 um at L 0.15
# falls in a model bin that fails at -40 C and 125 C. The -50 dB row
# allows 0.75 fF of coupling to HOLD at the low MIM corner, and 6 dB of
# margin leaves the budget. The kit states no gate-to-bulk limit, so the
# switch body sits on VSS. The gate figures are tools/gate_caps.py at tt
# with the gate at the boost target.
SWITCH = {
    "coupling_budget_ff": 0.37,
    "body":               "VSS",
    "fingers_max":        8,
    "boost_target":       0.88,
    "mim_unit_um":        5.62,
    "hold_units":         4,
    "reference_units":    2,
    "gate_ff_um2":        7.78,
    "overlap_ff_um":      0.171,
}

# Driver devices as (kind, w_um, l_um, fingers), named as in the netlist.
DRIVER = {
    "MCH":   ("pmos", 2.0,  0.15, 1),
    "MTOP":  ("pmos", 3.0,  0.15, 1),
    "MXP":   ("pmos", 1.0,  0.15, 1),
    "MXS":   ("nmos", 0.5,  0.15, 1),
    "MBIN":  ("nmos", 3.0,  0.15, 2),
    "MREF":  ("nmos", 0.42, 2.0,  1),
    "MSH":   ("nmos", 1.0,  0.15, 1),
    "MGC":   ("nmos", 3.0,  0.15, 2),
    "MLIM":  ("nmos", 1.0,  0.15, 1),
    "MGD":   ("nmos", 3.0,  0.15, 2),
    "MBOT":  ("nmos", 3.0,  0.15, 4),
    "MNP2":  ("pmos", 2.0,  0.15, 1),
    "MNC2":  ("pmos", 2.0,  0.15, 1),
    "MNN2":  ("nmos", 1.0,  0.15, 1),
    "MIP1":  ("pmos", 2.0,  0.15, 1),
    "MIN1":  ("nmos", 1.0,  0.15, 1),
}

# MIM capacitance by passive skew: tools/mim_caps.py on the combined
# models. The model has no perimeter term; it widens each side by an
# offset that moves with the skew and takes the area of the result.
MIM = {
    "area_ff_um2":     {"typical": 2.0,  "high": 2.23,  "low": 1.78},
    "perimeter_ff_um": {"typical": 0.0,  "high": 0.0,   "low": 0.0},
    "side_offset_um":  {"typical": 0.15, "high": 0.245, "low": 0.055},
}

PASSIVES = {
    "tt":           "typical",
    "ss_hot_low":   "high",
    "ss_cold_low":  "high",
    "ff_cold_high": "low",
    "ff_hot_high":  "low",
}

# Coupling per micrometre of parallel run, from a Magic extraction of
# 12 um line pairs by tools/coupling_lines.py: li and metal1 strips at
# the switch's strip width and spacing added together (63.0 and 103.5),
# metal1 lines 1.5 um apart, and metal1 over bare substrate.
COUPLING = {
    "strap_af_um":     166.5,
    "route_af_um":     25.1,
    "substrate_af_um": 55.5,
}

EXTRACTION = {
    "magicrc": "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
}

# ----------------------------------------------------------------------
# Device sweep
# ----------------------------------------------------------------------

# Bias grids of tools/sweep_devices.py; a grid runs from its first value
# in equal steps. The operating point is read from the model instance
# inside each device subcircuit, under the model's own output names.
SWEEP = {
    "pmos_vsd_v":      0.7,
    "pmos_vsg_v":      {"from": 0.30, "step": 0.02,  "points": 76},
    "nmos_vgs_v":      {"from": 0.20, "step": 0.025, "points": 73},
    "nmos_vsb_v":      [0.0, 0.3, 0.6, 0.9, 1.2],
    "instance":        "@m.x{tag}.m{device}",
    "outputs":         {"gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdsat",
                        "junction": "capbd"},
}

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

# A generic name maps to (layer, datatype); None means the kit has no
# such layer and the primitives draw nothing for it.
LAYERS = {
    "nwell":     (64, 20),
    "deep_well": (64, 18),
    "diffusion": (65, 20),
    "tap":       (65, 44),
    "pplus":     (94, 20),
    "nplus":     (93, 44),
    "poly":      (66, 20),
    "contact":   (66, 44),
    "poly_cut":  (95, 20),
    "li":        (67, 20),
    "mcon":      (67, 44),
    "metal1":    (68, 20),
    "via1":      (68, 44),
    "metal2":    (69, 20),
    "via2":      (69, 44),
    "metal3":    (70, 20),
    "via3":      (70, 44),
    "metal4":    (71, 20),
    "mim":       (89, 44),
    "boundary":  (235, 4),
}

LABELS = {
    "li":     (67, 5),
    "metal1": (68, 5),
    "metal2": (69, 5),
    "metal3": (70, 5),
    "metal4": (71, 5),
}

PINS = {
    "li":     (67, 16),
    "metal1": (68, 16),
    "metal2": (69, 16),
    "metal3": (70, 16),
    "metal4": (71, 16),
}

# Layer names of the kit's technology LEF
LEF_LAYERS = {
    "li":     "li1",
    "metal1": "met1",
    "metal2": "met2",
    "metal3": "met3",
    "metal4": "met4",
}

# Contact path from diffusion or poly up to the first routing metal: each
# step is a cut and the conductor it lands on.
CONTACT_PATH = [("contact", "li"), ("mcon", "metal1")]

# Routing metals from the first up, with the cut below each.
METALS = [
    ("metal1", None),
    ("metal2", "via1"),
    ("metal3", "via2"),
    ("metal4", "via3"),
]

# ----------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------

RULES = {
    # diffusion and tap
    "diffusion.width":            0.15,
    "diffusion.space":            0.27,
    "diffusion.gate_width":       0.42,
    "diffusion.past_gate":        0.25,
    "tap.min_area":               0.0702,

    # poly
    "poly.width":                 0.15,
    "poly.space":                 0.21,
    "poly.past_diffusion":        0.13,
    "poly.diffusion_space":       0.075,

    # first contact
    "contact.size":               0.17,
    "contact.space":              0.17,
    "contact.diffusion_enclosure": 0.04,
    "contact.diffusion_end":      0.06,
    "contact.tap_enclosure":      0.12,
    "contact.gate_space":         0.055,
    "contact.poly_enclosure":     0.05,
    "contact.poly_end":           0.08,
    "contact.poly_diffusion_space": 0.235,
    "poly_cut.contact_enclosure": 0.10,

    "contact.above_enclosure":    0.0,
    "contact.above_end":          0.08,

    # local interconnect
    "li.width":                   0.17,
    "li.space":                   0.17,
    "li.min_area":                0.0561,

    # cut from li to metal1
    "mcon.size":                  0.17,
    "mcon.space":                 0.19,
    "mcon.below_enclosure":       0.0,
    "mcon.below_end":             0.0,
    "mcon.above_enclosure":       0.03,
    "mcon.above_end":             0.06,

    # metals
    "metal1.width":               0.14,
    "metal1.space":               0.14,
    "metal1.min_area":            0.083,
    "metal2.width":               0.14,
    "metal2.space":               0.14,
    "metal2.min_area":            0.0676,
    "metal3.width":               0.30,
    "metal3.space":               0.30,
    "metal3.min_area":            0.24,
    "metal4.width":               0.30,
    "metal4.space":               0.30,
    "metal4.min_area":            0.24,

    # vias
    "via1.size":                  0.15,
    "via1.space":                 0.17,
    "via1.below_enclosure":       0.055,
    "via1.below_end":             0.085,
    "via1.above_enclosure":       0.055,
    "via1.above_end":             0.085,
    "via2.size":                  0.20,
    "via2.space":                 0.20,
    "via2.below_enclosure":       0.04,
    "via2.below_end":             0.085,
    "via2.above_enclosure":       0.065,
    "via2.above_end":             0.065,
    "via3.size":                  0.20,
    "via3.space":                 0.20,
    "via3.below_enclosure":       0.06,
    "via3.below_end":             0.09,
    "via3.above_enclosure":       0.065,
    "via3.above_end":             0.065,

    # implants
    "implant.diffusion_enclosure": 0.125,
    "implant.width":              0.38,
    "implant.space":              0.38,
    "implant.pmos_gate_enclosure": 0.0,

    # wells
    "nwell.width":                0.84,
    "nwell.space":                1.27,
    "nwell.pdiffusion_enclosure": 0.18,
    "nwell.ntap_enclosure":       0.18,
    "nwell.ndiffusion_space":     0.34,
    "nwell.ptap_space":           0.13,

    # deep isolation well
    "deep_well.width":            3.0,
    "deep_well.space":            6.3,
    "deep_well.nwell_outside":    0.4,
    "deep_well.nwell_inside":     1.03,
    "deep_well.nwell_space":      4.5,

    # MIM
    "mim.width":                  1.0,
    "mim.space":                  0.84,
    "mim.bottom_enclosure":       0.14,
    "mim.unrelated_bottom_space": 1.34,
    "via3.mim_enclosure":         0.14,
    "via3.mim_space":             0.14,

    # Metal joined to a plate wider than 3 um keeps the wide-metal spacing
    # (m3.3cd, m4.5ab) from any other metal on its layer.
    "mim.plate_space":            0.4,
    "mim.hole_space":             0.4,
}
