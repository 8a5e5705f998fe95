# ------------------------------------------------------------------------------
# trip_model.py       trip points and noise from the block benches
# ------------------------------------------------------------------------------
"""Trip model of the window monitor.

Each trip point at the rail is

    V_trip = (V_ref + V_os + V_kick + S_vdd * dV_dd) / (N_tap / 133)

with the tap ratio from the divider and hold network, the offset, timing and
supply sensitivity from the comparator with its clock buffer and latch load,
and the kick from the whole input network with both comparators clocked at
the trip rail. The comparator weighs its inputs mostly in the last third of
the integration window, so the kick term comes from replaying the recorded
held comparator inputs into the comparator, and the plain mean over the
window is printed beside it. The same run searches the transistor trip
points of the whole monitor (nominal sample, quiet supply) and prints the
difference.

The supply term is evaluated at the trip bench's worst edge positions for
the corner, with the larger of the rising and falling wave, so that it
compares directly with that bench's supply shift.
"""

import argparse
import os
import sys
import time
from pathlib import Path

from trip import bench as trip_bench
from trip.search import SearchError, bisect_near, error_pct
from trip.session import Session, SimulationError

from . import blocks, noise
from .spice import BlockError, run_deck

WAVE_STEP = trip_bench.WAVE_STEP        # V, the trip bench's supply square wave
KICK_REPEAT = 0.001                     # V, rail, model trip to kick rail beyond which the kick is recorded again


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def trip_point(vref, offset, kick, sensitivity, supply_change, ratio):
    """Rail level in V at which the comparator's decision flips."""
    return (vref + offset + kick + sensitivity * supply_change) / ratio


def replayed_kick(difference, offset, static):
    """Kick term from a replay of the recorded inputs.

    The comparator flips once the difference added to its recorded inputs
    brings the effective input to its offset: static - kick + difference = offset.
    """
    return difference - offset + static


def supply_term(sensitivity, supply_change, ratio):
    """Rail-referred trip shift in V that the supply term alone gives."""
    return trip_point(0.0, 0.0, 0.0, sensitivity, supply_change, ratio)


def larger(first, second):
    """The value of larger magnitude, the first on a tie."""
    return second if abs(second) > abs(first) else first


# ------------------------------------------------------------------------------
# Transistor trip points
# ------------------------------------------------------------------------------

def transistor_trips(folder, header, netlist, monitor, conditions):
    """Quiet trip points of the whole monitor, searched as the trip bench does."""
    deck = trip_bench.write_deck(folder, header, netlist, monitor)
    trips = {}
    with open(Path(folder) / "trip_ngspice.log", "w") as log:
        session = Session(log)
        session.load(deck)
        circuit = trip_bench.Monitor(session, conditions)
        for side in trip_bench.SIDES:
            circuit.settle(conditions.vref / side.ratio)
            found = bisect_near(lambda rail: circuit.decide(side, rail), conditions.vref / side.ratio,
                                trip_bench.BRACKET, trip_bench.RESOLUTION, trip_bench.FALLBACK)
            trips[side.name] = found.level
    return trips


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def edge_positions(corner_name):
    """The trip bench's supply-edge fraction at this corner: {side: {rising: fraction}}."""
    try:
        plan = trip_bench.edge_plan(corner_name)
    except SimulationError as failure:
        raise BlockError(str(failure)) from None
    return {side: {True: plan[side]["rising"][0], False: plan[side]["falling"][0]} for side in blocks.SIDES}


def quiet_trips(corner, divided, compared, kicked):
    """Replayed kick term and quiet trip point of each side: {side: (kick, trip)}."""
    trips = {}
    for side in blocks.SIDES:
        measured, ratio = kicked.side(side), divided.ratio(side)
        kick = replayed_kick(measured.replayed, compared.offset, measured.static)
        trips[side] = kick, trip_point(corner.vref, compared.offset, kick, 0.0, 0.0, ratio)
    return trips


def run_model(corner, monitor):
    """Block benches, equations, noise and the transistor trip search; figure lines."""
    edges = edge_positions(corner.name)
    positions = sorted({(rising, fraction) for side in edges.values() for rising, fraction in side.items()})

    divided = blocks.divider(corner)
    compared = blocks.comparator(corner)
    supplied = blocks.supply(corner, compared, positions)

    # The other comparator's residue, and the comparator's own from earlier
    # cycles, depend on the decisions taken at the recording rail. When the
    # kick moves the trip point well away from that rail (by 11 mV on the OV
    # side at slow with an early sketch of the clock buffer), the kick is
    # recorded and replayed once more at the trip point found.
    kicked = blocks.kick(corner, divided, compared, monitor=monitor)
    trips = quiet_trips(corner, divided, compared, kicked)
    passes = 1
    if any(abs(trips[side][1] - kicked.side(side).rail) > KICK_REPEAT for side in blocks.SIDES):
        rails = {side: trips[side][1] for side in blocks.SIDES}
        kicked = blocks.kick(corner, divided, compared, rails=rails, monitor=monitor)
        trips = quiet_trips(corner, divided, compared, kicked)
        passes = 2
    conditions = trip_bench.Conditions(corner.vdd, corner.vref, corner.fclk)
    transistors = transistor_trips(corner.folder, corner.header, corner.netlist, monitor, conditions)

    def run(name, text):
        run_deck(corner.folder, name, text, ())
        return corner.folder

    window = compared.quiet.decision - compared.quiet.tail
    stage = noise.stage_noise(run, corner.header, corner.netlist, compared.integration_bias, window, corner.fclk)

    lines = []
    out = lines.append
    out(f"offset_mv = {1000 * compared.offset:.4f}")
    out(f"tail_ns = {compared.quiet.tail * 1e9:.3f}")
    out(f"decision_ns = {compared.quiet.decision * 1e9:.3f}")
    out(f"noise_rms = {stage.rms * 1e6:.1f}")
    out(f"noise_band_low_hz = {stage.low:.4g}")
    out(f"noise_band_high_hz = {stage.high:.4g}")
    out(f"kick_passes = {passes}")
    out(f"replica_leak_pa = {divided.replica_leak * 1e12:.2f}")
    out(f"replica_tolerance_uv = {divided.ref_tolerance * 1e6:.3f}")
    for name in blocks.SIDES:
        ratio, measured = divided.ratio(name), kicked.side(name)
        kick, trip = trips[name]
        mean_trip = trip_point(corner.vref, compared.offset, measured.kick, 0.0, 0.0, ratio)
        rising = supplied.wave(True, edges[name][True])
        falling = supplied.wave(False, edges[name][False])
        term = larger(supply_term(rising.sensitivity, WAVE_STEP, ratio),
                      supply_term(falling.sensitivity, -WAVE_STEP, ratio))
        network = noise.network_noise(run, corner.header, corner.netlist, monitor, name, trip)
        nominal = trip_bench.UV_NOMINAL if name == "uv" else trip_bench.OV_NOMINAL
        out(f"{name}_ratio = {ratio:.8f}")
        out(f"{name}_replica_error_uv = {getattr(divided, name + '_ref_error') * 1e6:.3f}")
        out(f"{name}_kick_rail_v = {measured.rail:.6f}")
        out(f"{name}_kick_mean_mv = {1000 * measured.kick:.4f}")
        out(f"{name}_kick_mv = {1000 * kick:.4f}")
        out(f"{name}_model_trip_v = {trip:.6f}")
        out(f"{name}_model_error_pct = {error_pct(trip, nominal):.4f}")
        out(f"{name}_trip_v = {transistors[name]:.6f}")
        out(f"{name}_agreement_mv = {1000 * (trip - transistors[name]):.3f}")
        out(f"{name}_agreement_kick_mean_mv = {1000 * (mean_trip - transistors[name]):.3f}")
        out(f"{name}_edge_rising_at = {rising.fraction:.2f}")
        out(f"{name}_edge_falling_at = {falling.fraction:.2f}")
        out(f"{name}_supply_gain_rising_mv_per_v = {1000 * rising.sensitivity:.3f}")
        out(f"{name}_supply_gain_falling_mv_per_v = {1000 * falling.sensitivity:.3f}")
        out(f"{name}_supply_term_mv = {1000 * term:.3f}")
        out(f"{name}_network_noise_uv = {network * 1e6:.1f}")
        out(f"{name}_noise_spread_mv = {1000 * noise.trip_spread(stage.rms, network, ratio):.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--monitor", default="analog/monitor.spice")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        corner = blocks.Corner.from_environment()
        lines = run_model(corner, Path(args.monitor))
    except (SimulationError, SearchError, BlockError, noise.NoiseError) as failure:
        print(f"trip model failed: {failure}", file=sys.stderr)
        return 1
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print("\n".join(lines + [f"cpu_s = {cpu:.1f}"]))
    return 0
