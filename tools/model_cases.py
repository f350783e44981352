"""Parameter sets for the logic's bench, written as tests/cases/model_*.json from the model bench's model.json files."""

import argparse
import copy
import json
import sys
from pathlib import Path

from orcdqs import plant

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "orcdqs.sim.model"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
RELOCK_KEYS = ("wake_s", "leak_c1_a", "leak_vctrl_a", "restart_error_s", "lock_threshold_s")
SLOW_FACTOR = 0.6
BEYOND = 0.97  # the slow set's fastest band at vhigh, as a fraction of 16 fref, when 0.6 leaves 4 GHz within it
VCTRL = (0.25, 0.30, 0.36, 0.42, 0.48, 0.55, 0.60)

# Provisional figures from doc/datasheet.rst: fastest band at vmid, capacitance step of a band over the fixed part, the
# vctrl at which a band's frequency extrapolates to zero (from Kvco/f at the lock preset), pump current at N = 14
# without the band factor and with the unit current 20% higher, corner scale of R and C, regulator pole, divider delay
# and reset overlap of the loop bench.
PROVISIONAL = {
    "tt": dict(vdd=0.70, temp=25.0, fastest=4.25e9, step=0.100, zero=0.200, icp=6.75e-6, scale=1.0,
               pole=669e6, delay=74.1e-12, overlap=100.4e-12),
    "ss": dict(vdd=0.665, temp=105.0, fastest=3.26e9, step=0.157, zero=0.116, icp=7.20e-6, scale=1.2,
               pole=187e6, delay=98.0e-12, overlap=140.4e-12),
    "ff": dict(vdd=0.735, temp=0.0, fastest=5.86e9, step=0.0964, zero=0.2015, icp=8.46e-6, scale=0.8,
               pole=1091e6, delay=59.6e-12, overlap=75.3e-12),
}
TAPS = {"vlow": 0.30, "vmid": 0.42, "vhigh": 0.55}


class CaseError(RuntimeError):
    pass


def chosen_bands(data):
    parameters = plant.parameter_set(data)
    return {str(n): plant.search_rule(parameters, n) for n in plant.N_VALUES}


def provisional(corner):
    """A model.json dictionary from the datasheet's figures, with straight tuning lines through a zero."""
    figures = PROVISIONAL[corner]
    frequency = {}
    for band in range(plant.BANDS):
        at_vmid = figures["fastest"] / (1 + figures["step"] * band)
        frequency[str(band)] = [at_vmid * (v - figures["zero"]) / (TAPS["vmid"] - figures["zero"]) for v in VCTRL]
    icp = {str(n): figures["icp"] * n / 14 for n in plant.N_VALUES}
    data = {
        "run": "provisional",
        "corner": corner, "process": corner, "vdd": figures["vdd"], "temp": figures["temp"],
        "fref_hz": 250e6,
        "taps_v": dict(TAPS),
        "tuning": {"vctrl_v": list(VCTRL), "frequency_hz": frequency},
        "icp_up_a": icp, "icp_dn_a": dict(icp),
        "filter": {"r_ohm": 4.05e3 * figures["scale"], "c1_f": 69.8e-12 * figures["scale"],
                   "c2_f": 1.79e-12 * figures["scale"]},
        "reg_pole_hz": figures["pole"], "div_delay_s": figures["delay"], "overlap_s": figures["overlap"],
    }
    data["bands_chosen"] = chosen_bands(data)
    return data


def slow(data):
    """The ring 40% slow, or slower where that leaves 16 fref within the fastest band at vhigh."""
    parameters = plant.parameter_set(data)
    fastest = parameters.band_frequency(0, parameters.taps["vhigh"])
    factor = min(SLOW_FACTOR, BEYOND * 16 * parameters.fref / fastest)
    result = copy.deepcopy(data)
    for band, points in result["tuning"]["frequency_hz"].items():
        result["tuning"]["frequency_hz"][band] = [f * factor for f in points]
    result["bands_chosen"] = chosen_bands(result)
    return result, factor


def runs(root):
    """model.json of each corner under root: the bandwidth point, and the relock point apart."""
    found, relock = {}, None
    for path in sorted(Path(root).rglob("model.json")):
        try:
            data = json.loads(path.read_text())
            corner = data["corner"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CaseError(f"{path}: {error}") from None
        if any(key in data for key in RELOCK_KEYS):
            relock = (path, data)
        elif corner in CORNERS:
            found[corner] = (path, data)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise CaseError(f"no model.json for {', '.join(missing)} under {root}")
    return found, relock


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write(name, data, source):
    plant.parameter_set(data, name)
    data = dict(data, source=source)
    path = CASES / f"model_{name}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="folder searched for model.json files")
    parser.add_argument("--provisional", action="store_true", help="write the sets from the datasheet's figures")
    arguments = parser.parse_args(argv)
    CASES.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.provisional:
            note = ("provisional: from the figures of doc/datasheet.rst (ring bench at vlow and vhigh, loop bench "
                    "Kvco, pump, regulator pole, divider delay and overlap) until a model bench run exists; "
                    "generated by tools/model_cases.py --provisional")
            sets = {corner: (provisional(corner), note) for corner in CORNERS}
            relock = None
        else:
            found, relock = runs(arguments.runs)
            sets = {corner: (data, f"generated by tools/model_cases.py from {shown(path)} (run: {data.get('run', '?')})")
                    for corner, (path, data) in found.items()}
        for corner, (data, source) in sets.items():
            print(f"wrote {write(corner, data, source)}")
        data, source = sets["tt"]
        slowed, factor = slow(data)
        print(f"wrote {write('slow', slowed, f'ring frequencies x {factor:.4f} of the tt set; {source}')}")
        if relock is not None:
            path, data = relock
            source = f"generated by tools/model_cases.py from {shown(path)} (run: {data.get('run', '?')})"
            print(f"wrote {write('relock', data, source)}")
    except (CaseError, plant.PlantError) as error:
        print(f"model_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
