# ----------------------------------------------------------------------
# sg13g2.py    Layers, rules and devices of SG13G2
# ----------------------------------------------------------------------

NAME        = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
GRID_UM     = 0.005
DBU_UM      = 0.001

# ----------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------

SUPPLY = {
    "vdd_nominal": 1.2,
    "vdd_low":     1.08,
    "vdd_high":    1.32,
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# The MOS and MIM subcircuits take w and l in metres, so sizes carry a u suffix.
# An instance without as takes strips of z1 = 0.34 um of its subcircuit's
# own, as = ad = w z1 and ps = pd = 2 (w + z1) for one finger.
DEVICES = {
    "pmos":        "sg13_lv_pmos",
    "nmos":        "sg13_lv_nmos",
    "mim":         "cap_cmim",
    "mos_element": "X",
    "mos_units":   "m",
    "mim_units":   "m",
    "default_strip_um": 0.34,
}

# Source and drain junctions per drawn area, per perimeter past the gate
# edges and per gate edge: tools/junction_caps.py, ss at 125 C, 0.5 V reverse.
JUNCTION = {
    #        area_ff_um2  perimeter_ff_um  gate_edge_ff_um
    "nmos":  (0.9472,      0.02547,         0.02751),
    "pmos":  (0.8342,      0.03152,         0.02578),
}

SIMULATION = {
    "library":   "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    "sections":  {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
    "init":      [],
    "spiceinit": "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    "environment": {"PDK": "ihp-sg13g2"},
    "passives":  {
        "library":  "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
        "sections": {"typical": "cap_typ", "high": "cap_wcs", "low": "cap_bcs"},
    },
}

# Safe operating area of the LV devices, stated as VGS_MAX to VSB_MAX on
# the model cards that sg13_lv_nmos and sg13_lv_pmos instantiate.
SAFE_OPERATING_AREA = {
    "files":  ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"],
    "models": {
        "nmos": ["sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp_rf"],
        "pmos": ["sg13g2_lv_pmos_psp", "sg13g2_lv_pmos_psp_rf"],
    },
}

# ----------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------

DESIGN = {
    "finger_w_um":       5.0,
    "follower_l_um":     0.13,
    "mirror_lengths_um": [0.5, 1.0, 1.5, 2.0],
    "switch":            {"w_um": 2.0, "l_um": 0.13, "fingers": 4},
    "density_ua_um":     4.0,
}

# ----------------------------------------------------------------------
# Switch and capacitors
# ----------------------------------------------------------------------

# The -50 dB row allows 0.71 fF of coupling to HOLD at the low MIM
# corner, and 6 dB of margin leaves the budget. The models state 1.6 V
# from gate to bulk, so the switch body follows CB's bottom plate, the
# switch source while tracking and VSS while holding.
SWITCH = {
    "coupling_budget_ff": 0.35,
    "body":               "BOT",
    "fingers_max":        16,
    "boost_target":       0.88,
    "mim_unit_um":        6.4,
    "hold_units":         4,
    "reference_units":    2,
    "gate_ff_um2":        12.5,
    "overlap_ff_um":      0.176,
}

# Wiring on the track path's nets in fF, which the hand figures add:
# tools/wiring_caps.py on the extracted sampler with the follower at
# 220 uA, 6 switch fingers and CB of 8 units, the design that it sizes.
# BOT sits on S through MBIN while tracking.
WIRING = {
    "S":     27.8,
    "BOT":   32.5,
    "HOLD":  13.1,
    "M":     7.9,
}

# Driver devices as (kind, w_um, l_um, fingers), named as in the netlist.
DRIVER = {
    "MCH":   ("pmos", 2.0,  0.13, 1),
    "MTOP":  ("pmos", 3.0,  0.13, 1),
    "MXP":   ("pmos", 1.0,  0.13, 1),
    "MXS":   ("nmos", 0.5,  0.13, 1),
    "MBIN":  ("nmos", 3.0,  0.13, 2),
    "MREF":  ("nmos", 0.42, 2.0,  1),
    "MSH":   ("nmos", 1.0,  0.13, 1),
    "MGC":   ("nmos", 3.0,  0.13, 2),
    "MLIM":  ("nmos", 1.0,  0.13, 1),
    "MGD":   ("nmos", 3.0,  0.13, 2),
    "MBOT":  ("nmos", 3.0,  0.13, 4),
    "MNP2":  ("pmos", 2.0,  0.13, 1),
    "MNN2":  ("nmos", 1.0,  0.13, 1),
    "MIP1":  ("pmos", 2.0,  0.13, 1),
    "MIN1":  ("nmos", 1.0,  0.13, 1),
}

# MIM capacitance by passive corner: tools/mim_caps.py. The cmim_core
# model narrows neither side.
MIM = {
    "area_ff_um2":     {"typical": 1.5,  "high": 1.65, "low": 1.35},
    "perimeter_ff_um": {"typical": 0.04, "high": 0.04, "low": 0.04},
    "side_offset_um":  0.0,
}

PASSIVES = {
    "tt":           "typical",
    "ss_hot_low":   "high",
    "ss_cold_low":  "high",
    "ff_cold_high": "low",
    "ff_hot_high":  "low",
}

# Coupling per micrometre of parallel run, from a Magic extraction of
# 12 um line pairs by tools/coupling_lines.py: metal1 strips at the
# switch's strip width and spacing, metal1 lines 1.5 um apart, and metal1
# over bare substrate.
COUPLING = {
    "strap_af_um":     114.9,
    "route_af_um":     19.8,
    "substrate_af_um": 61.7,
}

EXTRACTION = {
    "magicrc": "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
}

# ----------------------------------------------------------------------
# Device sweep
# ----------------------------------------------------------------------

# Bias grids of tools/sweep_devices.py; a grid runs from its first value
# in equal steps. The operating point is read from the PSP instance
# inside each device subcircuit, under PSP's own output names: PSP has
# no vdsat and gives its drain saturation voltage as vdss. VSD sits at
# the follower output at its 4 uA/um density on the 1.2 V supply.
SWEEP = {
    "pmos_vsd_v":      0.5,
    "pmos_vsg_v":      {"from": 0.10, "step": 0.02,  "points": 61},
    "nmos_vgs_v":      {"from": 0.10, "step": 0.025, "points": 57},
    "nmos_vsb_v":      [0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9],
    "instance":        "@n.x{tag}.n{device}",
    "outputs":         {"gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdss",
                        "junction": "cjd"},
    "notes": {
        "vdsat": "vdsat_v is PSP's drain saturation voltage at the bias, its operating-point output vdss",
    },

    # The diode subcircuit takes the well, then the substrate, and its
    # w and l in metres.
    "well_substrate": {
        "library":    ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt",
        "subcircuit": "ddnwpsub",
        "units":      "m",
        "bias_v":     0.6,
        "corner":     "tt",
    },
}

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

# A generic name maps to (layer, datatype); None means the kit has no
# such layer and the primitives draw nothing for it. Diffusion and taps
# share Activ; Activ without pSD is N+, so nSD is not drawn.
LAYERS = {
    "nwell":     (31, 0),
    "deep_well": (32, 0),
    "diffusion": (1, 0),
    "tap":       (1, 0),
    "pplus":     (14, 0),
    "nplus":     None,
    "poly":      (5, 0),
    "contact":   (6, 0),
    "poly_cut":  None,
    "li":        None,
    "mcon":      None,
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "mim":       (36, 0),
    "boundary":  (189, 0),
}

LABELS = {
    "metal1":    (8, 25),
    "metal2":    (10, 25),
    "metal3":    (30, 25),
    "metal4":    (50, 25),
    "metal5":    (67, 25),
    "topmetal1": (126, 25),
}

PINS = {
    "metal1":    (8, 2),
    "metal2":    (10, 2),
    "metal3":    (30, 2),
    "metal4":    (50, 2),
    "metal5":    (67, 2),
    "topmetal1": (126, 2),
}

# Layer names of the kit's technology LEF
LEF_LAYERS = {
    "metal1":    "Metal1",
    "metal2":    "Metal2",
    "metal3":    "Metal3",
    "metal4":    "Metal4",
    "metal5":    "Metal5",
    "topmetal1": "TopMetal1",
}

# Contact path from diffusion or poly up to the first routing metal: each
# step is a cut and the conductor it lands on.
CONTACT_PATH = [("contact", "metal1")]

# Routing metals from the first up, with the cut below each.
METALS = [
    ("metal1", None),
    ("metal2", "via1"),
    ("metal3", "via2"),
    ("metal4", "via3"),
    ("metal5", "via4"),
    ("topmetal1", "topvia1"),
]

# ----------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------

RULES = {
    # diffusion and tap (Act)
    "diffusion.width":            0.15,
    "diffusion.space":            0.21,
    "diffusion.gate_width":       0.15,
    "diffusion.past_gate":        0.23,
    "tap.min_area":               0.122,

    # poly (Gat)
    "poly.width":                 0.13,
    "poly.space":                 0.18,
    "poly.past_diffusion":        0.18,
    "poly.diffusion_space":       0.07,
    "poly.min_area":              0.09,

    # first contact (Cnt, M1.c)
    "contact.size":               0.16,
    "contact.space":              0.18,
    "contact.diffusion_enclosure": 0.07,
    "contact.diffusion_end":      0.07,
    "contact.tap_enclosure":      0.07,
    "contact.gate_space":         0.11,
    "contact.poly_enclosure":     0.07,
    "contact.poly_end":           0.07,
    "contact.poly_diffusion_space": 0.14,
    "contact.above_enclosure":    0.0,
    "contact.above_end":          0.05,

    # metals (M1, Mn)
    "metal1.width":               0.16,
    "metal1.space":               0.18,
    "metal1.min_area":            0.09,
    "metal1.wide_space":          0.22,
    "metal2.width":               0.20,
    "metal2.space":               0.21,
    "metal2.min_area":            0.144,
    "metal3.width":               0.20,
    "metal3.space":               0.21,
    "metal3.min_area":            0.144,
    "metal4.width":               0.20,
    "metal4.space":               0.21,
    "metal4.min_area":            0.144,
    "metal5.width":               0.20,
    "metal5.space":               0.21,
    "metal5.min_area":            0.144,
    "topmetal1.width":            1.64,
    "topmetal1.space":            1.64,

    # vias (V1, Vn)
    "via1.size":                  0.19,
    "via1.space":                 0.22,
    "via1.below_enclosure":       0.01,
    "via1.below_end":             0.05,
    "via1.above_enclosure":       0.005,
    "via1.above_end":             0.05,
    "via2.size":                  0.19,
    "via2.space":                 0.22,
    "via2.below_enclosure":       0.005,
    "via2.below_end":             0.05,
    "via2.above_enclosure":       0.005,
    "via2.above_end":             0.05,
    "via3.size":                  0.19,
    "via3.space":                 0.22,
    "via3.below_enclosure":       0.005,
    "via3.below_end":             0.05,
    "via3.above_enclosure":       0.005,
    "via3.above_end":             0.05,
    "via4.size":                  0.19,
    "via4.space":                 0.22,
    "via4.below_enclosure":       0.005,
    "via4.below_end":             0.05,
    "via4.above_enclosure":       0.005,
    "via4.above_end":             0.05,

    # top via (TV1)
    "topvia1.size":               0.42,
    "topvia1.space":              0.42,
    "topvia1.below_enclosure":    0.10,
    "topvia1.below_end":          0.10,
    "topvia1.above_enclosure":    0.42,
    "topvia1.above_end":          0.42,

    # implants (pSD)
    "implant.diffusion_enclosure": 0.18,
    "implant.width":              0.31,
    "implant.space":              0.31,
    "implant.pmos_gate_enclosure": 0.30,

    # wells (NW)
    "nwell.width":                0.62,
    "nwell.space":                1.8,
    "nwell.pdiffusion_enclosure": 0.31,
    "nwell.ntap_enclosure":       0.24,
    "nwell.ndiffusion_space":     0.31,
    "nwell.ptap_space":           0.24,

    # deep isolation layer (NBL)
    "deep_well.width":            1.0,
    "deep_well.space":            3.2,
    "deep_well.nwell_outside":    1.0,
    "deep_well.nwell_inside":     1.0,
    "deep_well.nwell_space":      2.2,

    # MIM (MIM, TV1 on the top plate). The top plate's cuts sit 0.42 um
    # inside the MIM, past MIM.d, so that TopMetal1 flush with the MIM
    # still encloses them by TV1.d. Magic, not KLayout, wants a TopVia1
    # tie and a Via4 this far from the MIM.
    "mim.width":                  1.14,
    "mim.space":                  0.60,
    "mim.bottom_enclosure":       0.60,
    "topvia1.mim_enclosure":      0.42,
    "topvia1.mim_space":          1.14,
    "via4.mim_space":             0.81,
    "topmetal1.mim_space":        0.60,
    "mim.plate_space":            1.64,
    "mim.unrelated_bottom_space": 2.24,

    # The landing's hole in the Metal5 plate keeps only the plate's own
    # spacing from TOP's Metal5 pad (M5.e).
    "mim.hole_space":             0.24,
}
