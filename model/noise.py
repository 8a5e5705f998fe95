# ------------------------------------------------------------------------------
# noise.py            comparator and input-network noise estimates
# ------------------------------------------------------------------------------
"""Noise of the trip point, estimated from .noise.

ngspice has no periodic noise analysis, so the comparator's share is the
input stage's .noise at its integration bias, integrated over the band that
the integration time sets. The input network's share is the noise of the
ladder resistors and the sampling switches on the held comparator inputs.
The switches open before the tails turn on, so each decision sees the noise
frozen on the held capacitors at that moment: the kT/C of the closed network
on each held input, which .noise gives with the switches closed.
"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from trip.waves import WaveError, read_wrdata

BOLTZMANN = 1.380649e-23        # J/K
KELVIN = 273.15

FLICKER_DECISIONS = 1000        # flicker counted down to fclk over this many decisions
NETWORK_BAND = (1.0, 1e11)      # Hz, the whole of the network's kT/C
POINTS_PER_DECADE = 40

STAGE_GATES = ("inp", "inn")


class NoiseError(RuntimeError):
    """A noise run failed, or its spectrum is missing or not usable."""


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def ktc_rms(capacitance, temperature_c):
    """rms voltage of kT/C on one node, in V."""
    if capacitance <= 0:
        raise NoiseError(f"capacitance must be positive, not {capacitance}")
    return math.sqrt(BOLTZMANN * (temperature_c + KELVIN) / capacitance)


def integrated_rms(frequency, density, low, high):
    """sqrt of the integral of density**2 (V/sqrt(Hz)) from low to high, in V.

    The spectrum is interpolated in log frequency, so a band edge between
    two points counts the part of the interval inside it.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("a noise spectrum needs at least two points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the noise spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the noise spectrum's frequencies are not positive and rising")
    if np.any(density < 0):
        raise NoiseError("the noise spectrum holds a negative density")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} Hz to {high:g} Hz lies outside the spectrum "
                         f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def integration_band(fclk, window):
    """Band in Hz over which an integrating stage of duration window sees white noise.

    The upper edge is the integrator's noise bandwidth, 1 / (2 window). Flicker
    noise is counted down to fclk / FLICKER_DECISIONS; slower drift acts as
    offset over the span of one power-good event.
    """
    if window <= 0:
        raise NoiseError(f"the integration window must be positive, not {window}")
    return fclk / FLICKER_DECISIONS, 1.0 / (2.0 * window)


def trip_spread(comparator_rms, network_rms, ratio):
    """Rail-referred rms spread of a trip point, in V."""
    return math.hypot(comparator_rms, network_rms) / ratio


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density from an ngspice wrdata file of one noise vector."""
    try:
        frequency, (density,) = read_wrdata(path, 1)
    except WaveError as failure:
        raise NoiseError(f"noise spectrum: {failure}") from None
    return frequency, density


# ------------------------------------------------------------------------------
# Input stage taken from the comparator netlist
# ------------------------------------------------------------------------------

def subcircuit_lines(netlist, name):
    """Element lines of subcircuit name, continuation lines joined."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"no subcircuit {name} in {netlist}")
    return [line for line in match.group(1).splitlines() if line.strip() and line.strip()[0] not in "*."]


def input_stage(netlist):
    """Input pair and tail of the comparator as subcircuit input_stage.

    Ports: int_p int_n inp inn clk_n vdd. Devices are the comparator's own:
    every MOSFET whose gate is an input, and the tail that feeds their common
    source (gate clk_n, drain or source on common).
    """
    devices = []
    for line in subcircuit_lines(netlist, "comparator"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith(("x", "m")):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate in STAGE_GATES or (gate == "clk_n" and "common" in (drain, source)):
            devices.append(line)
    pair = [line for line in devices if line.split()[2].lower() in STAGE_GATES]
    if not pair or len(pair) == len(devices):
        raise NoiseError(f"the comparator in {netlist} has no input pair or no clocked tail")
    return "\n".join([".subckt input_stage int_p int_n inp inn clk_n vdd", *devices, ".ends input_stage"])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

STAGE_DECK = """\
noise of the comparator input stage at its integration bias
.include "{header}"
.include "{netlist}"
{stage}

* tail on, drains held at their mean level over the integration window
vsupply   vdd      0  {{vdd}}
vclk_n    clk_n    0  0
vinp      inp      0  dc {{vref}} ac 1
vinn      inn      0  dc {{vref}}
vhold_p   drain_p  0  {bias_p}
vhold_n   drain_n  0  {bias_n}
xstage    drain_p  drain_n  inp  inn  clk_n  vdd  input_stage

* differential drain current, 1 V per A
hsense_p  sense_p  0  vhold_p  1
hsense_n  sense_n  0  vhold_n  1

.control
set num_threads=1
noise v(sense_p, sense_n) vinp dec {points} {low} {high}
setplot noise1
wrdata {spectrum} inoise_spectrum
.endc
.end
"""

NETWORK_DECK = """\
noise of the input network at the comparator inputs
.include "{header}"
.include "{netlist}"
.include "{monitor}"

* Clock held low: the sampling switches are closed and the tails off, as at
* the moment the switches open and freeze the tracked noise on the held inputs.
vsupply   vdd       0         {{vdd}}
vrail     rail      0         dc {rail} ac 1
vrefsrc   vref_src  0         {{vref}}
rref      vref_src  vref      1k
vclk      clk_in    0         0
vhyst     hyst      0         0
vreset    rst_n     0         {{vdd}}
xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f

.control
set num_threads=1
noise v(xmon.{side}_inp, xmon.{side}_inn) vrail dec {points} {low} {high}
setplot noise1
wrdata {spectrum} onoise_spectrum
.endc
.end
"""


@dataclasses.dataclass
class StageNoise:
    rms: float                  # V, input-referred
    low: float                  # Hz
    high: float                 # Hz


def stage_noise(run, header, netlist, bias, window, fclk):
    """Input-referred rms noise of the comparator's integrating stage.

    run(name, deck_text) runs one deck in the model's folder and returns the
    folder. bias gives the mean drain levels (int_p, int_n) over the window.
    """
    low, high = integration_band(fclk, window)
    deck = STAGE_DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), stage=input_stage(netlist),
                             bias_p=bias[0], bias_n=bias[1], points=POINTS_PER_DECADE,
                             low=low / 2, high=high * 2, spectrum="stage_noise.txt")
    folder = run("stage_noise", deck)
    frequency, density = read_spectrum(Path(folder) / "stage_noise.txt")
    return StageNoise(integrated_rms(frequency, density, low, high), low, high)


def network_noise(run, header, netlist, monitor, side, rail):
    """rms noise of the held inp minus inn of one comparator, switches closed, whole band."""
    low, high = NETWORK_BAND
    spectrum = f"network_noise_{side}.txt"
    deck = NETWORK_DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                               monitor=Path(monitor).resolve(), rail=rail, side=side,
                               points=POINTS_PER_DECADE // 4, low=low, high=high, spectrum=spectrum)
    folder = run(f"network_noise_{side}", deck)
    frequency, density = read_spectrum(Path(folder) / spectrum)
    return integrated_rms(frequency, density, low, high)
