"""emmer: sizing of capacitor-free LDO regulators with current-amplifier compensation"""

__version__ = "0.1.0"
