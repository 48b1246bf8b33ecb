"""Copy amplifier offset and cascode benches"""

import math
import os
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from test_buffer_benches import ROOT, models, run_deck

CASES = Path(__file__).resolve().parent / "cases" / "vtoi"
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"

# Mismatch samples of the second simulation
SAMPLES = 30

# Copy amplifier devices whose threshold mismatch reaches the input, by the cell's instance names. A cascode's
# threshold moves its source, not its current, so the cascodes are left out.
DIFFERENTIAL = {
    "pair": ("MP1", "MP2", "MN1", "MN2"),
    "mirror": ("MN3A", "MN3B", "MN4A", "MN4B"),
    "folding sources": ("MP3A", "MP4A"),
}
MODELS = {"MP": "pfet_01v8", "MN1": "nfet_01v8_lvt", "MN2": "nfet_01v8_lvt", "MN": "nfet_01v8"}


def model_of(device):
    return MODELS.get(device) or MODELS[device[:2]]


def bench_deck(netlist, bench, vin, header=None):
    """A bench of the converter at tt, with its title line replaced and VIN given."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    header = header or f".lib {models()} tt\n"
    return f"* {bench} under test\n{header}.param vdd=1.8\n.param vin={vin}\n{netlist}\n{body}"


def test_offset_bench_on_a_known_offset(tmp_path):
    print("copyoffset bench on copy_offset_5mv.spice: 5 mV at the amplifier is 20 mV at VIN with RA = 3 RB")
    netlist = (CASES / "copy_offset_5mv.spice").read_text()

    # Check both inputs of the row; a swapped ratio would give 6.67 mV and a swapped sense -20 mV
    for vin in (0.2, 1.6):
        folder = tmp_path / f"vin_{vin}"
        folder.mkdir()
        figures = run_deck(folder, bench_deck(netlist, "copyoffset.sp", vin), ["amp_offset_mv", "offset_vin_mv"])
        print(f"VIN {vin} V: {figures}")
        assert figures["amp_offset_mv"] == pytest.approx(5.0, rel=1e-3)
        assert figures["offset_vin_mv"] == pytest.approx(20.0, rel=1e-3)


def test_cascode_bench_reads_room_below_vds(tmp_path):
    print("cascode bench on cascode_room.spice: |VDS| of M2C is 0.3 V and of M2 0.5 V")
    netlist = (CASES / "cascode_room.spice").read_text()
    figures = run_deck(tmp_path, bench_deck(netlist, "cascode.sp", 0.2), ["m2c_room_mv", "m2_room_mv"])
    print(f"m2c_room_mv {figures['m2c_room_mv']:.2f}, m2_room_mv {figures['m2_room_mv']:.2f}")

    # A room printed the wrong way round would be negative; one without the saturation voltage would be |VDS|
    assert 300 - 200 < figures["m2c_room_mv"] < 300 - 15
    assert 500 - 350 < figures["m2_room_mv"] < 500 - 15


def slopes():
    """Threshold mismatch of one device at 1 um2, in V um, from the kit's matching constants."""
    text = (KIT / "continuous" / "models_global.spice").read_text()
    found = {}
    for model in ("pfet_01v8", "nfet_01v8", "nfet_01v8_lvt"):
        for line in text.splitlines():
            words = line.replace("+", " ").split()
            if words[:1] == [f"sw_mm_vth0_sky130_fd_pr__{model}"] and words[1] == "=":
                found[model] = float(words[2])
    assert sorted(found) == ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"], f"matching constants not found: {found}"
    return found


def copy_amplifier_sizes():
    sizes = tomllib.loads((ROOT / "design" / "copyamp" / "sizes.toml").read_text())
    return {device: sizes[device]["w"] * sizes[device]["l"] for group in DIFFERENTIAL.values() for device in group}


def operating_point(folder, netlist):
    """gm of each differential device and V(BOUT) / V(VM) at VIN = 0.2 V, tt, without mismatch."""
    lines = ["op"]
    for device in (device for group in DIFFERENTIAL.values() for device in group):
        lines.append(f"let gm_{device.lower()} = @m.xdut.xamp.x{device.lower()}.msky130_fd_pr__{model_of(device)}[gm]")
        lines.append(f'echo "gm_{device.lower()} = $&gm_{device.lower()}"')
    lines.append("let gain = v(bout) / v(xdut.vm)")
    lines.append('echo "gain = $&gain"')
    deck = bench_deck(netlist, "copyoffset.sp", 0.2).split(".control")[0]
    deck += ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    names = [f"gm_{device.lower()}" for group in DIFFERENTIAL.values() for device in group] + ["gain"]
    return run_deck(folder, deck, names)


def worked_sigma_mv(point, areas, constants):
    """Offset sigma referred to VIN, summed over each device's threshold mismatch, with its share by group."""
    input_gm = point["gm_mp1"] + point["gm_mn1"]
    shares = {}
    for group, devices in DIFFERENTIAL.items():
        variance = 0.0
        for device in devices:
            sigma_v = constants[model_of(device)] / math.sqrt(areas[device])
            variance += (point[f"gm_{device.lower()}"] / input_gm * sigma_v) ** 2
        shares[group] = 1e3 * point["gain"] * math.sqrt(variance)
    return math.sqrt(sum(share ** 2 for share in shares.values())), shares


def mismatch_header(seed):
    """The kit's continuous models at tt with mismatch on and one seed."""
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = [".param mc_mm_switch=1", ".param mc_pr_switch=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"] + [f".include {KIT / name}" for name in files] + [f".option seed={seed}"]
    return "\n".join(lines) + "\n"


def test_offset_sigma_against_a_hand_calculation(tmp_path):
    netlist = (ROOT / "build" / "spice" / "vtoi.spice").read_text()
    point = operating_point(tmp_path, netlist)
    worked, shares = worked_sigma_mv(point, copy_amplifier_sizes(), slopes())
    print(f"worked offset sigma at VIN = 0.2 V, tt: {worked:.3f} mV referred to VIN, "
          + ", ".join(f"{group} {share:.3f} mV" for group, share in shares.items()))

    # Run the bench with mismatch, one seed a run
    def sample(seed):
        folder = tmp_path / f"seed_{seed}"
        folder.mkdir()
        deck = bench_deck(netlist, "copyoffset.sp", 0.2, mismatch_header(seed))
        return run_deck(folder, deck, ["offset_vin_mv"])["offset_vin_mv"]

    with ThreadPoolExecutor(max_workers=4) as pool:
        offsets = list(pool.map(sample, range(1, SAMPLES + 1)))
    simulated = statistics.stdev(offsets)
    print(f"simulated offset sigma over {SAMPLES} seeds: {simulated:.3f} mV, mean {statistics.mean(offsets):.3f} mV")

    # Check the two within 30 %: a sample sigma of 30 runs is good to about 13 %, and a factor of 2 falls outside
    assert len(set(offsets)) == SAMPLES, "the seeds did not give different samples"
    assert 0.7 < simulated / worked < 1.3


def test_loop_bench_loads_rct_with_the_join():
    print("the loop bench holds 100 fF from RCT to ground, on the output side of the copy loop's probe")
    deck = (ROOT / "benches" / "loop.sp").read_text()
    lines = [line.split() for line in deck.splitlines() if line[:1].upper() == "C"]
    assert [words[1:] for words in lines] == [["rct", "0", "100f"]], lines
