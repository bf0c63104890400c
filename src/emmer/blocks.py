"""Blocks of the regulator's analog core"""

# Unit label of a dummy finger in the block layouts
DUMMY = "DUMMY"

# Drain, gate and source of every device; the body is VSS for nfet and VIN for pfet
NETS = {
    "M1": ("D1", "VREF", "X1"),
    "M2": ("D2", "VFB", "X2"),
    "M3": ("D3", "VFB", "X1"),
    "M4": ("D4", "VREF", "X2"),
    "M5": ("X1", "D3", "VSS"),
    "M6": ("X2", "D4", "VSS"),
    "M7": ("D3", "PB", "VIN"),
    "M8": ("D4", "PB", "VIN"),
    "M9": ("D1", "VCP", "S17"),
    "M10": ("D2", "VCP", "S18"),
    "M11": ("VCN", "PB", "VIN"),
    "M12": ("VCN", "VCN", "VSS"),
    "M13": ("S13", "D1", "VIN"),
    "M14": ("N16", "VCP", "S13"),
    "M15": ("N16", "VCN", "S16"),
    "M16": ("S16", "N16", "VSS"),
    "M17": ("S17", "D1", "VIN"),
    "M18": ("S18", "D2", "VIN"),
    "M19": ("S19", "D2", "VIN"),
    "M20": ("GATE", "VCP", "S19"),
    "M21": ("GATE", "VCN", "S22"),
    "M22": ("S22", "N16", "VSS"),
    "M23": ("IBIAS", "IBIAS", "VSS"),
    "M24": ("PB", "IBIAS", "VSS"),
    "M25": ("PB", "PB", "VIN"),
    "M26": ("S26", "CA", "VIN"),
    "M27": ("CA", "VCP", "S26"),
    "M28": ("C28", "IBIAS", "VSS"),
    "M29": ("S29", "CA", "VIN"),
    "M30": ("N16", "VCP", "S29"),
    "M31": ("C31", "IBIAS", "VSS"),
    "M32": ("VOUT", "D4", "VSS"),
    "M33": ("VCP", "VCP", "VIN"),
    "M34": ("VCP", "IBIAS", "VSS"),
    "M35": ("CA", "VCN", "C28"),
    "M36": ("N16", "VCN", "C31"),
}

# Laid-out blocks, their ports in subcircuit order and their devices in netlist order
BLOCKS = {
    "ldo_ea": {
        "title": "Class-AB input stage of the error amplifier",
        "ports": ["VIN", "VSS", "VREF", "VFB", "PB", "D1", "D2", "D4"],
        "devices": ["M7", "M8", "M3", "M4", "M5", "M6", "M1", "M2"],
    },
    "ldo_b2": {
        "title": "Loads of the pair, I_D1 and I_D2 mirrors and the second current amplifier (B2)",
        "ports": ["VIN", "VSS", "VCP", "VCN", "D1", "D2", "N16", "GATE"],
        "devices": ["M9", "M17", "M10", "M18", "M13", "M14", "M15", "M16", "M22", "M21", "M19", "M20"],
    },
    "ldo_b1": {
        "title": "First current amplifier (B1) with its sinks",
        "ports": ["VIN", "VSS", "VCP", "VCN", "IBIAS", "CA", "N16"],
        "devices": ["M26", "M27", "M35", "M28", "M29", "M30", "M36", "M31"],
    },
    "ldo_bias": {
        "title": "Bias, cascode gates and the minimum load M32",
        "ports": ["VIN", "VSS", "IBIAS", "PB", "VCN", "VCP", "D4", "VOUT"],
        "devices": ["M23", "M24", "M25", "M11", "M12", "M34", "M33", "M32"],
    },
}


def body(model):
    return "VIN" if model.startswith("pfet") else "VSS"


def terminals(name, model):
    """Drain, gate, source and body of a device."""
    drain, gate, source = NETS[name]
    return drain, gate, source, body(model)
