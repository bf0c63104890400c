"""Block netlists of the analog core"""

import re

import pytest

from emmer import blocks, netlist

DEVICE = re.compile(r"^X(M\d+) ")


def device_lines(text):
    return {match.group(1): line for line in text.splitlines() if (match := DEVICE.match(line))}


@pytest.fixture(scope="module")
def top(devices):
    return device_lines(netlist.render("ldo", devices))


@pytest.mark.parametrize("cell", sorted(blocks.BLOCKS))
def test_committed_block_is_rendered(root, devices, cell):
    committed = (root / "ldo" / f"{cell}.spice").read_text()
    assert netlist.render(cell, devices) == committed, f"ldo/{cell}.spice is stale: run make netlist-commit"


@pytest.mark.parametrize("cell", sorted(blocks.BLOCKS))
def test_block_lines_equal_the_top_netlist(devices, top, cell):
    lines = device_lines(netlist.render(cell, devices))
    print(f"{cell}: {len(lines)} devices")
    assert sorted(lines) == sorted(blocks.BLOCKS[cell]["devices"])
    for name, line in lines.items():
        assert line == top[name], f"{cell} {name} differs from ldo/ldo.spice"


def test_every_core_device_is_in_exactly_one_block(top):
    placed = [name for block in blocks.BLOCKS.values() for name in block["devices"]]
    assert len(placed) == len(set(placed))
    assert set(placed) == set(top) - {"Mp"}


def test_shared_nets_are_ports(devices):
    # a net used by two blocks, or by the pass device and the capacitors, must leave every block that uses it
    outside = {"VIN", "VSS", "VOUT", "GATE", "CA"}
    users = {}
    for cell, block in blocks.BLOCKS.items():
        for name in block["devices"]:
            for net in blocks.terminals(name, devices["devices"][name]["model"]):
                users.setdefault(net, set()).add(cell)
    for net, cells in sorted(users.items()):
        if len(cells) > 1 or net in outside:
            for cell in cells:
                assert net in blocks.BLOCKS[cell]["ports"], f"{net} is used in {cell} but is not its port"
    for cell, block in blocks.BLOCKS.items():
        for port in block["ports"]:
            assert cell in users.get(port, set()), f"port {port} of {cell} reaches no device"


def test_unknown_device_fails():
    with pytest.raises(KeyError):
        blocks.terminals("M99", "nfet_01v8_lvt")
