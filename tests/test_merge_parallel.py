import merge_parallel

NETLIST = """.subckt cell vdd vbu s1 s2
X0 vdd vbu s1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X1 s1 vbu vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=2
X2 vdd vbu s2 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X3 vdd vbu s1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=2
Cw0 s1 s2 1.5e-16
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_device_whatever_their_orientation():
    merged = devices(merge_parallel.merge(NETLIST))
    units = [words for words in merged if words[1:4] == ["s1", "vbu", "vdd"] and "w=1" in words]
    assert len(units) == 1
    assert units[0][-1] == "m=2"
    # the swapped device's drain area 0.58 belongs to s1 and is averaged with 0.29
    assert "ad=0.435" in units[0]
    assert "as=0.29" in units[0]


def test_other_nets_and_widths_stay_apart_and_wires_are_kept():
    text = merge_parallel.merge(NETLIST)
    assert len(devices(text)) == 3
    assert "Cw0 s1 s2 1.5e-16" in text
    assert text.splitlines()[0] == ".subckt cell vdd vbu s1 s2"


def test_an_instance_multiplier_counts_its_devices():
    text = merge_parallel.merge(NETLIST.replace("w=2 l=2", "w=1 l=2 m=3"))
    counts = [words[-1] for words in devices(text) if words[1:4] == ["s1", "vbu", "vdd"]]
    assert counts == ["m=5"]
