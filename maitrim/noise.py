"""Output noise estimate from .noise"""

import math
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from maitrim.model import ModelError
from maitrim.ngspice import ROOT, SimulationError, deck_body, environment, run
from maitrim.records import read_labelled_record

DECK = ROOT / "benches/noise.sp"
OPERATING_RECORD = "noise_op.txt"
SPECTRUM = "noise_{code}.txt"
SOURCES = "noise_sources_{code}_{spot}.txt"

# Code held on the switches in each state
STATES = {"full": 1023, "mid": 512}
RECORD_NAMES = ("current_p", "current_n", "load_p", "load_n", "bias")

SAMPLE_RATE_HZ = 50e6
BAND_HZ = (SAMPLE_RATE_HZ / 8192, SAMPLE_RATE_HZ / 2)

# Frequencies at which the deck lists every noise generator, by their names in the deck
SPOTS = {"10k": 1e4, "1meg": 1e6}
SPOT_HZ = 1e6
BOLTZMANN = 1.380649e-23

# The loads' thermal noise at the output must come within this ratio of 4kT(Rp + Rn)
LOAD_THERMAL_RANGE = (0.9, 1.1)

BLOCKS = {"xbias": "bias mirror", "xarray": "cell array", "xload": "load resistors",
          "rref": "reference shunt"}
ARRAY_ROLES = {"vbn": "array sources", "vcasn": "array cascodes"}


def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: unreadable number '{text}'") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: the value is {value}")
    return value


def read_operating(path):
    """Each state's load currents, load resistances and VBN from the deck's operating record."""
    points = read_labelled_record(path, RECORD_NAMES)

    # Check that every state is there and whole
    for state, code in STATES.items():
        values = points.get(str(code))
        if values is None:
            raise ModelError(f"{path}: no point for the {state} state (code {code})")
        missing = [name for name in RECORD_NAMES if name not in values]
        if missing:
            raise ModelError(f"{path}: point {code} lacks {', '.join(missing)}")
        for name in ("load_p", "load_n"):
            if not values[name] > 0:
                raise ModelError(f"{path}: {name} of point {code} is {values[name]:.4g} ohm")
    return {state: points[str(code)] for state, code in STATES.items()}


def read_spectrum(path):
    """Frequency and output noise density columns as wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such spectrum")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0] == "frequency":
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: unreadable line '{line.strip()}'")
        rows.append([read_number(word, f"{path}:{number}") for word in words])
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} frequency points, at least 2 are needed")

    frequency, density = np.array(rows).T
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: the frequencies do not rise from above zero")
    if np.any(density < 0):
        raise ModelError(f"{path}: negative noise density at {frequency[np.argmax(density < 0)]:.4g} Hz")
    return frequency, density


def read_sources(path):
    """Every noise generator's output density (V/sqrt(Hz)) at the spot frequency, by ngspice name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such list of noise sources")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        if not equals or not name.strip():
            raise ModelError(f"{path}:{number}: unreadable line '{line.strip()}'")

        # Sum generators that PSP reports twice under one name
        name = name.strip()
        values[name] = values.get(name, 0.0) + read_number(text, f"{path}:{number}") ** 2
    if "onoise_spectrum" not in values:
        raise ModelError(f"{path}: no onoise_spectrum")
    return {name: math.sqrt(power) for name, power in values.items()}


def split_sources(values):
    """Device totals by name and generators by (device, generator), as powers in V^2/Hz."""
    names = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices, generators = {}, {}
    for name in names:

        # Find the longest other name that this one extends with an underscore
        owners = [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in names]
        if owners:
            device = max(owners, key=len)
            generators[(device, name[len(device) + 1:])] = values[name] ** 2
        else:
            devices[name] = values[name] ** 2
    return devices, generators


def device_name(name):
    """A device's instance path from its ngspice noise name (xbias.xsrcfixa, xload.xrp)."""
    path = name.removeprefix("onoise_")
    if path.startswith("n."):
        path = path[2:].rsplit(".", 1)[0]
    return path


def gate_nets(netlist, subcircuit="cell_array"):
    """Gate net of each MOS instance directly inside a subcircuit, by lower-case instance name."""
    netlist = Path(netlist)
    if not netlist.is_file():
        return {}
    lines = []
    for line in netlist.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    gates, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[0].startswith("x") and "mos" in words[5]:
            gates[words[0]] = words[2]
    return gates


def group(device, gates):
    """The block, or the role within the cell array, that a device belongs to."""
    parts = device.split(".")
    if parts[0] == "xarray":
        gate = gates.get(parts[1], "") if len(parts) == 2 else ""
        if gate in ARRAY_ROLES:
            return ARRAY_ROLES[gate]
        if gate.startswith("gp") or gate.startswith("gn"):
            return "array switches"
    if parts[0].startswith("xbt"):
        return "trim buffers"
    return BLOCKS.get(parts[0], parts[0])


def power_law_integral(frequency, power, low, high):
    """Integral of a spectral density in power (unit^2/Hz) from low to high.

    Each interval is taken as a straight line in log-log, as ngspice integrates its own
    noise, so a flat and a 1/f density integrate exactly.
    """
    frequency, power = np.asarray(frequency, float), np.asarray(power, float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"band {low:.4g} to {high:.4g} Hz outside the sweep "
                         f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    # Cut the sweep to the band
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([interpolate(frequency, power, low)], power[inside],
                             [interpolate(frequency, power, high)]))

    # Add the intervals
    total = 0.0
    for start, stop, first, last in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if first <= 0 or last <= 0:
            total += 0.5 * (first + last) * (stop - start)
            continue
        ratio = stop / start
        slope = math.log(last / first) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += first * start * math.log(ratio)
        else:
            total += first * start * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def interpolate(frequency, power, point):
    """Power density at one frequency, on the log-log line between its neighbours."""
    index = int(np.clip(np.searchsorted(frequency, point), 1, len(frequency) - 1))
    low, high = frequency[index - 1], frequency[index]
    first, last = power[index - 1], power[index]
    if first <= 0 or last <= 0:
        return first + (last - first) * (point - low) / (high - low)
    fraction = math.log(point / low) / math.log(high / low)
    return first * (last / first) ** fraction


@dataclass
class NoiseEstimate:
    """Differential output current noise of the static circuit at each state, from .noise."""

    frequency_hz: np.ndarray
    density_a_rthz: dict
    load_ohm: dict
    current_a: dict
    sources: dict = field(default_factory=dict)
    temperature_c: float = 27.0

    def __post_init__(self):
        missing = [state for state in STATES if state not in self.density_a_rthz or state not in self.load_ohm]
        if missing:
            raise ModelError(f"no noise for the {', '.join(missing)} state")

    def rms_a(self, low_hz, high_hz, state):
        if state not in self.density_a_rthz:
            raise ModelError(f"no noise for the {state} state")
        return math.sqrt(power_law_integral(self.frequency_hz, self.density_a_rthz[state] ** 2, low_hz, high_hz))

    def density_at(self, frequency_hz, state):
        if not self.frequency_hz[0] <= frequency_hz <= self.frequency_hz[-1]:
            raise ModelError(f"{frequency_hz:.4g} Hz is outside the sweep")
        return math.sqrt(interpolate(self.frequency_hz, self.density_a_rthz[state] ** 2, frequency_hz))

    @property
    def band_rms_a(self):
        return {state: self.rms_a(*BAND_HZ, state) for state in self.density_a_rthz}

    @property
    def density_1mhz_a_rthz(self):
        return {state: self.density_at(SPOT_HZ, state) for state in self.density_a_rthz}

    def model_rms_a(self, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
        """Rms differential current noise that a full-scale sine sees over a band.

        The bias noise that leads at full scale goes with the square of the output's distance
        from mid scale, and a sine's mean square is half its peak square, so the sine sees about
        the mean of the full and mid scale noise powers.
        """
        return math.sqrt(0.5 * (self.rms_a(low_hz, high_hz, "full") ** 2 + self.rms_a(low_hz, high_hz, "mid") ** 2))

    def snr_db(self, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
        """SNR of a full-scale sine, whose amplitude is the OUTP current at code 1023."""
        amplitude = self.current_a["full"][0]
        return 20 * math.log10(amplitude / math.sqrt(2) / self.model_rms_a(low_hz, high_hz))

    def load_thermal_ratio(self, state, spot_hz=SPOT_HZ):
        """The loads' thermal noise at the output at a listed frequency against 4kT(Rp + Rn)."""
        _, generators = split_sources(self.sources[state][spot_hz])
        thermal = sum(power for (device, kind), power in generators.items()
                      if device_name(device).startswith("xload.") and "thermal" in kind)
        expected = 4 * BOLTZMANN * (self.temperature_c + 273.15) * sum(self.load_ohm[state])
        return thermal / expected


def read_estimate(folder, temperature_c=27.0):
    """Build the estimate from the files that the noise deck leaves in a folder."""
    folder = Path(folder)
    operating = read_operating(folder / OPERATING_RECORD)
    frequency, density, loads, currents, sources = None, {}, {}, {}, {}
    for state, code in STATES.items():
        sweep, voltage = read_spectrum(folder / SPECTRUM.format(code=code))
        if frequency is None:
            frequency = sweep
        elif sweep.shape != frequency.shape or not np.allclose(sweep, frequency, rtol=1e-9):
            raise ModelError(f"the {state} state was swept at other frequencies")

        # Turn the differential voltage into current through the mean load
        values = operating[state]
        loads[state] = (values["load_p"], values["load_n"])
        currents[state] = (values["current_p"], values["current_n"])
        density[state] = voltage / (0.5 * (values["load_p"] + values["load_n"]))
        sources[state] = {}
        for spot, frequency_hz in SPOTS.items():
            path = folder / SOURCES.format(code=code, spot=spot)
            listed = read_sources(path)
            if not math.isclose(listed.get("frequency", 0.0), frequency_hz, rel_tol=1e-6):
                raise ModelError(f"{path}: not listed at {frequency_hz:.4g} Hz")
            sources[state][frequency_hz] = listed
    return NoiseEstimate(frequency, density, loads, currents, sources, temperature_c)


def header_temperature(header):
    """The .temp of the signoff header, or ngspice's 27 C when it sets none."""
    for line in Path(header).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"] and len(words) > 1:
            return read_number(words[1], str(header))
    return 27.0


def run_noise(env):
    """Run the noise deck in the signoff run folder and read its estimate."""
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)

    # Clear old outputs, since the deck appends to its operating record
    for code in STATES.values():
        (folder / SPECTRUM.format(code=code)).unlink(missing_ok=True)
        for spot in SPOTS:
            (folder / SOURCES.format(code=code, spot=spot)).unlink(missing_ok=True)
    (folder / OPERATING_RECORD).unlink(missing_ok=True)

    run("noise", "* Maitrim output noise", deck_body(DECK), env)
    estimate = read_estimate(folder, header_temperature(env["header"]))
    check_load_thermal(estimate)
    return estimate


def check_load_thermal(estimate):
    """Refuse an estimate in which the loads do not make their thermal noise."""
    for state in STATES:
        for spot_hz in SPOTS.values():
            ratio = estimate.load_thermal_ratio(state, spot_hz)
            if not LOAD_THERMAL_RANGE[0] <= ratio <= LOAD_THERMAL_RANGE[1]:
                raise ModelError(f"the load resistors give {ratio:.3f} of their thermal noise power in the "
                                 f"{state} state at {spot_hz:.4g} Hz, outside {LOAD_THERMAL_RANGE[0]} "
                                 f"to {LOAD_THERMAL_RANGE[1]}")


def hertz(frequency_hz):
    return f"{frequency_hz / 1e6:g} MHz" if frequency_hz >= 1e6 else f"{frequency_hz / 1e3:g} kHz"


def report_sources(estimate, state, spot_hz, gates):
    """Print the groups and the devices that make the most noise at a listed frequency."""
    devices, generators = split_sources(estimate.sources[state][spot_hz])
    total = sum(devices.values())
    if not total > 0:
        raise ModelError(f"no noise generator in the {state} state at {spot_hz:.4g} Hz")
    where = f"{state} scale at {hertz(spot_hz)}"
    groups = {}
    for device, power in devices.items():
        name = group(device_name(device), gates)
        groups[name] = groups.get(name, 0.0) + power
    shares = ", ".join(f"{name} {power / total:.1%}" for name, power in
                       sorted(groups.items(), key=lambda item: -item[1]) if power / total >= 0.001)
    print(f"{where} by group: {shares}", flush=True)
    leaders = sorted(devices.items(), key=lambda item: -item[1])[:5]
    print(f"{where}, leading devices: "
          + ", ".join(f"{device_name(device)} {power / total:.1%}" for device, power in leaders), flush=True)
    kinds = {}
    for (device, kind), power in generators.items():
        key = (group(device_name(device), gates), kind)
        kinds[key] = kinds.get(key, 0.0) + power
    leaders = sorted(kinds.items(), key=lambda item: -item[1])[:5]
    print(f"{where}, leading generators: "
          + ", ".join(f"{name} {kind} {power / total:.1%}" for (name, kind), power in leaders), flush=True)


def main():
    try:
        env = environment()

        # Run the noise deck
        print(f"noise deck: trim code 16, codes {STATES['full']} and {STATES['mid']} held on the switches, "
              f".noise of v(outp, outn) from 1 kHz to 100 MHz", flush=True)
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        estimate = run_noise(env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"ngspice took {cpu:.1f} s of CPU, {time.monotonic() - start:.1f} s in all", flush=True)

        # Report the operating point and the noise of each state
        gates = gate_nets(env["netlist"])
        for state in STATES:
            load_p, load_n = estimate.load_ohm[state]
            current_p, current_n = estimate.current_a[state]
            print(f"{state} scale (code {STATES[state]}): OUTP {current_p * 1e6:.3f} uA in {load_p:.3f} ohm, "
                  f"OUTN {current_n * 1e6:.3f} uA in {load_n:.3f} ohm", flush=True)
            print(f"{state} scale: {estimate.density_at(1e4, state) * 1e12:.2f} pA/sqrt(Hz) at 10 kHz, "
                  f"{estimate.density_1mhz_a_rthz[state] * 1e12:.2f} at 1 MHz, "
                  f"{estimate.density_at(2.5e7, state) * 1e12:.2f} at 25 MHz, "
                  f"{estimate.band_rms_a[state] * 1e9:.2f} nA rms from {BAND_HZ[0]:.1f} Hz to "
                  f"{BAND_HZ[1] / 1e6:g} MHz", flush=True)
            for spot_hz in SPOTS.values():
                report_sources(estimate, state, spot_hz, gates)

        # Report the loads' thermal noise, which run_noise has checked
        for state in STATES:
            for spot_hz in SPOTS.values():
                ratio = estimate.load_thermal_ratio(state, spot_hz)
                print(f"{state} scale at {hertz(spot_hz)}: the loads' thermal generators give {ratio:.4f} "
                      f"of 4kT(Rp + Rn) at {estimate.temperature_c:g} C", flush=True)
        snr = estimate.snr_db()
        print(f"a full-scale sine sees {estimate.model_rms_a() * 1e9:.2f} nA rms over the band, the mean power "
              f"of the two states, against {estimate.current_a['full'][0] / math.sqrt(2) * 1e6:.1f} uA rms of "
              f"signal", flush=True)
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("These figures are estimates from .noise of the circuit held at one code. ngspice has no periodic "
          "noise analysis, and switching noise, clock jitter and sampled noise are not in them.", flush=True)
    load_p, load_n = estimate.load_ohm["mid"]
    print(f"noise_density_fs_pa_rthz = {estimate.density_1mhz_a_rthz['full'] * 1e12:.5g}")
    print(f"noise_rms_fs_na = {estimate.band_rms_a['full'] * 1e9:.5g}")
    print(f"noise_density_mid_pa_rthz = {estimate.density_1mhz_a_rthz['mid'] * 1e12:.5g}")
    print(f"noise_rms_mid_na = {estimate.band_rms_a['mid'] * 1e9:.5g}")
    print(f"load_p_ohm = {load_p:.6g}")
    print(f"load_n_ohm = {load_n:.6g}")
    print(f"noise_snr_db = {snr:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
