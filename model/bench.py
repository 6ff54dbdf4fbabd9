# ==============================================================================
# bench.py : model command bench, block runs and figures
# ==============================================================================

import csv
import math
import sys
from pathlib import Path

import numpy as np

from . import access, bitline, retention
from .extraction import wire_capacitance
from .spice import BENCH, Corner, SimulationError, figures, need, read_table, run
from .decks import snm_control, snm_pairs, storage_sources

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import snm as butterfly  # noqa: E402

DECKS = BENCH / "model"
SNM_PAIRS = 100
VVSS_SAMPLES = 10

# capacitance run: a 100 uA pull from 1 ns, 20 ps edge
I_TEST = 100e-6
T_TEST = 1e-9
T_RAMP = 20e-12


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def wires(corner):
    def cap(net):
        return wire_capacitance(corner.netlist, "array_core", net)
    return {"c_rbl_wire": cap("RBL7"), "c_rwl_wire": cap("RWL15"), "c_wwl_wire": cap("WWL15"),
            "c_pre_wire": cap("PRE_N"), "c_so_wire": cap("SO7")}


def read_timing(corner, wire):
    _, log = run(DECKS / "read_timing.sp", corner, "read_timing", params=wire)
    t_read1, t_read0 = need(figures(log), "pre_to_sense_ns", "rwl_to_sense_ns", where="read_timing")
    return t_read1 * 1e-9, t_read0 * 1e-9


def column_currents(corner):
    folder, _ = run(DECKS / "rbl_dc.sp", corner, "rbl_dc")
    rbl, table = read_table(folder / "rbl_dc.txt", 5)
    return rbl, table


def bitline_model(corner, wire):
    t_read1, t_read0 = read_timing(corner, wire)
    rbl, table = column_currents(corner)
    i_on, i_held, i_off, i_sense, so = table.T
    column = bitline.Bitline(vddp=corner.vdd, c_rbl=1.0, t_read1=t_read1, t_read0=t_read0,
                             v_trip=bitline.trip_point(rbl, so, corner.vdd), rbl=rbl, i_on=i_on,
                             i_held=i_held, i_off=i_off, i_sense=i_sense)

    params = dict(wire, i_test=I_TEST, t_test=T_TEST, t_ramp=T_RAMP)
    folder, _ = run(DECKS / "rbl_cap.sp", corner, "rbl_cap", params=params)
    time, wave = read_table(folder / "rbl_cap.txt", 1)

    def pull(v):
        return bitline.ROWS * column.current(column.i_off, v)

    column.c_rbl = bitline.capacitance(time, wave[:, 0], I_TEST, T_TEST, T_RAMP, pull,
                                       corner.vdd - 0.02, column.v_trip)
    if not 1e-15 < column.c_rbl < 1e-12:
        raise SimulationError(f"RBL capacitance of {column.c_rbl * 1e15:.3g} fF")
    return column


def extracted_margin(corner):
    _, log = run(BENCH / "read.sp", corner, "read_extracted")
    margin, access_time = need(figures(log), "margin_mv", "t_access_ns", where="read_extracted")
    return margin * 1e-3, access_time * 1e-9


def extracted_keeper(corner):
    _, log = run(BENCH / "keeper.sp", corner, "keeper_extracted")
    (margin,) = need(figures(log), "hold_margin_mv", where="keeper_extracted")
    return margin * 1e-3


def retention_point(corner, seed=None):
    name = "retention_point" if seed is None else f"retention_point_{seed}"
    # the deck's butterfly, which sign-off judges, gives no figure here
    _, log = run(BENCH / "hold.sp", corner, name, mismatch=seed is not None, seed=seed,
                 extra=".control\nset vvss_only\n.endc")
    errors, vvss = need(figures(log), "retention_errors", "vvss_mv", where=name)
    if errors != 0:
        raise SimulationError(f"{name}: {errors:g} cells lost their bit")
    return vvss * 1e-3


def retention_spread(corner):
    """VVSS of the array and footer with mismatch, one run a seed."""
    return np.array([retention_point(corner, seed) for seed in range(1, VVSS_SAMPLES + 1)])


def hold_points(corner, supplies):
    lines, nodes = snm_pairs(SNM_PAIRS)
    extra = "\n".join(lines) + "\n" + snm_control(corner.vdd, supplies, nodes)
    folder, _ = run(DECKS / "snm_mc.sp", corner, "snm_mc", mismatch=True, extra=extra)
    points = []
    for k, supply in enumerate(supplies):
        sweep, curves = read_table(folder / f"snm_{k}.txt", 2 * SNM_PAIRS)
        snms = [butterfly.snm(sweep, curves[:, 2 * i], curves[:, 2 * i + 1]) for i in range(SNM_PAIRS)]
        points.append(retention.hold_point(supply, snms))
    return points


def access_times(corner, wire):
    folder, _ = run(DECKS / "access.sp", corner, "access", params=wire, mismatch=True)
    time, waves = read_table(folder / "access.txt", 21)
    return access.access_times(time, waves[:, 0], waves[:, 1:], corner.vdd, after=1.2e-9)


def read_noise(corner, wire, t_read1):
    extra = storage_sources("xcol", [0] * (bitline.ROWS - 1) + [1], corner.vdd)
    extra += f"\n.control\nset f_low = {1.0 / t_read1:.6g}\n.endc"
    params = {"c_rbl_wire": wire["c_rbl_wire"], "c_so_wire": wire["c_so_wire"]}
    _, log = run(DECKS / "noise.sp", corner, "noise", params=params, extra=extra)
    (total,) = need(figures(log), "onoise_total", where="noise")
    return total


def scientific(log10_value):
    """A probability given by its log10, written out even below a double's range."""
    exponent = math.floor(log10_value)
    return f"{10 ** (log10_value - exponent):.4g}e{exponent}"


def write_sweep(path, corner, points):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "cell_supply_mv", "snm_mean_mv", "snm_sigma_mv", "p_bit", "p_128", "p_512", "p_64k"])
        for point in points:
            out.writerow([corner.name, f"{point.cell_supply * 1e3:.1f}", f"{point.snm_mean * 1e3:.2f}",
                          f"{point.snm_sigma * 1e3:.3f}", scientific(point.log10_bit_fail)]
                         + [scientific(point.log10_array_fail(bits)) for bits in retention.ARRAYS.values()])


def main():
    corner = Corner.from_environment()
    wire = wires(corner)

    # read bitline: model against the extracted core
    column = bitline_model(corner, wire)
    read1, read0 = column.margins()
    margin = bitline.worst([read1, read0])
    extracted, extracted_access = extracted_margin(corner)
    say("c_rbl_ff", column.c_rbl * 1e15)
    say("v_trip_mv", column.v_trip * 1e3)
    say("t_read1_ns", column.t_read1 * 1e9)
    say("t_read0_ns", column.t_read0 * 1e9)
    say("i_on_ua", column.current(column.i_on, corner.vdd) * 1e6)
    say("i_leak_na", column.i_leak(corner.vdd) * 1e9)
    say("read1_level_mv", column.read1_level() * 1e3)
    say("read0_level_mv", column.read0_level() * 1e3)
    say("rbl_margin_read1_mv", read1 * 1e3)
    say("rbl_margin_read0_mv", read0 * 1e3)
    say("rbl_margin_mv", margin * 1e3)
    say("rbl_margin_extracted_mv", extracted * 1e3)
    say("rbl_margin_error_pct", bitline.error_pct(margin, extracted))

    # keeper at DC: hold point of fifteen leaking stacks against the trip
    keeper = column.hold_level() - column.v_trip
    keeper_extracted = extracted_keeper(corner)
    say("keeper_level_mv", column.hold_level() * 1e3)
    say("keeper_margin_mv", keeper * 1e3)
    say("keeper_margin_extracted_mv", keeper_extracted * 1e3)
    say("keeper_error_pct", bitline.error_pct(keeper, keeper_extracted))

    # read noise, an estimate from .noise
    noise = read_noise(corner, wire, column.t_read1)
    say("rbl_noise_uv", noise * 1e6)
    say("rbl_margin_over_noise", margin / noise)

    # access time spread; a column whose Q never falls is a read that failed
    times = access_times(corner, wire)
    failed = int(np.count_nonzero(~np.isfinite(times)))
    say("access_extracted_ns", extracted_access * 1e9)
    say("access_read_failures", failed)
    if failed:
        print(f"model: {failed} of {times.size} columns never read 0, so no access spread is given")
    else:
        spread = access.spread(times)
        say("access_mean_ns", spread.mean * 1e9)
        say("access_sigma_ps", spread.sigma * 1e12)
        say("access_margin_sigmas", (access.LIMIT - spread.mean) / spread.sigma)
        say("access_miss_log10", spread.log10_miss)
        for label, bits in retention.ARRAYS.items():
            say(f"access_miss_{label}_log10", spread.log10_array_miss(bits))

    # retention at the DC retention point, and below it
    vvss = retention_point(corner)
    vvss_samples = retention_spread(corner)
    supply = corner.vdd - vvss
    points = hold_points(corner, retention.supply_grid(corner.vdd, supply))
    write_sweep(corner.folder / "bitfail.csv", corner, points)
    at_retention = min(points, key=lambda point: abs(point.cell_supply - supply))
    vvss_mean, vvss_sigma = float(np.mean(vvss_samples)), float(np.std(vvss_samples, ddof=1))
    say("vvss_mv", vvss * 1e3)
    say("vvss_mean_mv", vvss_mean * 1e3)
    say("vvss_sigma_mv", vvss_sigma * 1e3)
    say("retention_supply_mv", supply * 1e3)
    say("snm_mean_mv", at_retention.snm_mean * 1e3)
    say("snm_sigma_mv", at_retention.snm_sigma * 1e3)
    say("snm_margin_sigmas", at_retention.snm_mean / at_retention.snm_sigma)
    say("bit_fail_log10", at_retention.log10_bit_fail)
    for label, bits in retention.ARRAYS.items():
        say(f"fail_{label}_log10", at_retention.log10_array_fail(bits))

    # every bit of an array shares its VVSS, drawn from the mismatch runs' spread
    shared = {label: retention.log10_bank_fail(points, corner.vdd, vvss_mean, vvss_sigma, bits)
              for label, bits in retention.ARRAYS.items()}
    for label, value in shared.items():
        say(f"fail_{label}_vvss_spread_log10", value)
    say("bank_fail_nines", -shared["512"])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
