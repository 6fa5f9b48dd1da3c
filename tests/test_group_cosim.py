import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PERIOD = 40e-9
FIRST_EDGE = 20e-9
VDD = 1.8
CODES = [1, 3, 2, 4, 5, 7, 0, 6, 0]
MUTED = [9]
LOAD_EDGE = 38
FIRST_SLOT_EDGE = LOAD_EDGE + 3
EXTRA_BITS = [1, 0, 1, 1, 0, 0, 1, 0]
EXTRA_EDGE = 42
LAST_EDGE = 60


def edge(number):
    return FIRST_EDGE + number * PERIOD


def code_word():
    word = 0
    for channel, code in enumerate(CODES, start=1):
        word |= code << 4 * (channel - 1)
        word |= (channel in MUTED) << 4 * (channel - 1) + 3
    return word


def levels(changes):
    """A PWL source that takes each level 10 ns after the edge before the one it is set for."""
    points = [(0.0, 0.0)]
    for number in range(1, LAST_EDGE + 1):
        time = edge(number) - 30e-9
        points += [(time, points[-1][1]), (time + 0.2e-9, VDD * changes.get(number, 0))]
    return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def output_nodes():
    nodes = [f"c{channel}_{bit}" for channel in range(1, 10) for bit in range(17, -1, -1)]
    return nodes + ["sdo"]


def deck(image, record):
    bits = [(code_word() >> k) & 1 for k in range(35, -1, -1)]
    sdi = {2 + k: bit for k, bit in enumerate(bits)}
    sdi.update({EXTRA_EDGE + k: bit for k, bit in enumerate(EXTRA_BITS)})
    shift = {number: 1 for number in sdi}
    digital = " ".join(output_nodes())
    analog = " ".join(f"v_{node}" for node in output_nodes())
    saved = " ".join(f"v(v_{node})" for node in output_nodes())
    return f"""* group sequencer through d_cosim
vclk clk 0 PULSE(0 {VDD} {FIRST_EDGE - 0.1e-9} 0.2n 0.2n 19.8n {PERIOD})
vrst rst_n 0 PWL(0 0 50n 0 50.2n {VDD})
vpd pd 0 0
vsdi sdi 0 {levels(sdi)}
vshift shift 0 {levels(shift)}
vload load 0 {levels({LOAD_EDGE: 1})}
ain [clk rst_n pd sdi shift load] [clk_d rst_d pd_d sdi_d shift_d load_d] in_bridge
.model in_bridge adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p
acore [clk_d rst_d pd_d sdi_d shift_d load_d] [{digital}] group
.model group d_cosim simulation="ivlng" sim_args=["{image}"] delay=1p
aout [{digital}] [{analog}] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=2n t_fall=2n
.control
set num_threads=1
tran 5n {edge(LAST_EDGE) + 20e-9:.6e}
linearize
wrdata {record} {saved}
.endc
.end
"""


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    """Each bridged output's level 5 ns after every rising and falling clk edge."""
    folder = tmp_path_factory.mktemp("group_cosim")
    image = folder / "group_sequencer.vvp"
    sources = [ROOT + f"/rtl/{name}.sv" for name in ("group_sequencer_cosim", "group_sequencer", "slot_core")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "group_sequencer_cosim", *sources], check=True)
    (folder / "group.cir").write_text(deck(image, folder / "record.txt"))
    simulated = subprocess.run(["ngspice", "-b", "group.cir"], cwd=folder, capture_output=True, text=True,
                               timeout=120)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    record = np.loadtxt(folder / "record.txt")
    assert record.shape[1] == 2 * len(output_nodes())
    times = record[:, 0]
    levels = record[:, 1::2] > VDD / 2

    def level(node, time):
        return int(levels[np.argmin(np.abs(times - time)), output_nodes().index(node)])
    return level


def test_selects_run_and_wake_in_port_order(outputs):
    for number in range(LOAD_EDGE, LAST_EDGE):
        slot = number - FIRST_SLOT_EDGE
        time = edge(number) + 5e-9
        for channel, code in enumerate(CODES, start=1):
            write = [outputs(f"c{channel}_{17 - k}", time) for k in range(8)]
            read = [outputs(f"c{channel}_{9 - k}", time) for k in range(8)]
            reads = channel not in MUTED and slot > code
            assert write == [int(slot >= 0 and k == slot % 8) for k in range(8)], (number, channel)
            assert read == [int(reads and k == (slot - code - 1) % 8) for k in range(8)], (number, channel)
            assert outputs(f"c{channel}_1", time) == int(slot >= -1)
            assert outputs(f"c{channel}_0", time) == 1


def test_sdo_gives_the_bits_in_the_order_sent(outputs):
    sent = [(code_word() >> k) & 1 for k in range(35, -1, -1)]
    after_fall = [outputs("sdo", edge(number) + 25e-9) for number in range(EXTRA_EDGE - 1, EXTRA_EDGE + 8)]
    assert after_fall == sent[:9]
