"""Sign-off bench of the envelope model: block runs at the corner, the model, and its agreement.

Every parameter of coswake.model is measured here on the cells that signoff supplies (the
drawn core extracted), written to model_parameters.json, and read back before the model runs.
"""

import json
import math
import os
import pathlib
import sys
import time

import numpy as np

from coswake import bench, measure, model, post
from coswake.ngspice import SimulationError

# five gate amplitudes of the detector law
AMPLITUDES = [10e-3, 33e-3, 110e-3, 360e-3, 1.2]
DETECTOR_STOP = "1.6u"
RECEIVER_STOP = "1.1u"
AGREEMENT_LEVELS = [-40, -30, -20, -10]

# DC transfer of the chain: finely around the decision point, coarsely up to the -10 dBm step
FINE_SWEEP = (-25e-3, 25e-3, 0.25e-3)
WIDE_SWEEP = (25e-3, 700e-3, 5e-3)

PATTERN_LOW = -36
PATTERN_LOW_TYPICAL = -40
PATTERN_HIGH = -10
BER_LEVEL = -40
BER_STREAMS = 500
BER_BITS = 20
SEED = 1

DET = ("v(det_sig)", "v(det_rep)")
RX_DET = ("v(xrx.det_sig)", "v(xrx.det_rep)")
RX_G1 = ("v(xrx.g1p)", "v(xrx.g1n)")
RX_G2 = ("v(xrx.g2p)", "v(xrx.g2n)")


def difference(ng, pair):
    return ng.vector(pair[0]) - ng.vector(pair[1])


def crossing_time(t, values, level, after, rising):
    """First time after `after` at which values cross level in the given direction."""
    index = np.flatnonzero((t > after) & ((values >= level) if rising else (values <= level)))
    if index.size == 0 or index[0] == 0:
        raise SimulationError(f"the detector never {'rises' if rising else 'falls'} through "
                              f"{level * 1e3:.3f} mV after {after * 1e6:.2f} us")
    k = index[0]
    return float(t[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (t[k] - t[k - 1]))


def detector_runs(ng, root, workdir, code, vdd, temp):
    """Board gain with the detector as its load, then one burst at each gate amplitude."""
    composed = workdir / "model_detector.cir"
    bench.compose(root / "benches/model_detector.sp", os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], root, composed)
    ng.load(composed)
    ng.command(f"alterparam vdd={vdd}")
    ng.command(f"alterparam code={int(code)}")
    ng.command("reset")
    ng.command(f"option temp={temp}")
    ng.command(f"ac lin 1 {bench.CARRIER} {bench.CARRIER}")
    passive_gain = float(abs(ng.vector("v(rf_in)")[0]))

    # the burst edges sit at the middle of each 20 ns ramp
    on, off = model.BURST_ON + model.EDGE / 2, model.BURST_OFF + model.EDGE / 2
    law = {"amplitude_v": [], "gate_v": [], "step_v": [], "rise_s": [], "fall_s": []}
    for amplitude in AMPLITUDES:
        ng.command(f"alterparam emf={amplitude / passive_gain:.6g}")
        ng.command("reset")
        ng.command(f"tran 10n {DETECTOR_STOP}")
        t = ng.vector("time")
        change = difference(ng, DET)
        step = measure.mean_step(t, change, on=model.STEP_WINDOW, before=model.IDLE_WINDOW)
        idle = measure.window_mean(t, change, *model.IDLE_WINDOW)
        gate = ng.vector("v(rf_in)")[(t > model.STEP_WINDOW[0]) & (t < model.STEP_WINDOW[1])]
        # per-period means, so the carrier ripple does not move the crossings
        centres, means = bench.window_means(t, change - idle, 1 / bench.CARRIER)
        rise = crossing_time(centres, means, (1 - math.exp(-1)) * step, on, rising=True) - on
        fall = crossing_time(centres, means, math.exp(-1) * step, off, rising=False) - off
        print(f"detector at {amplitude * 1e3:g} mV: gate {float(gate.max() - gate.min()) / 2 * 1e3:.2f} mV, "
              f"step {step * 1e3:.4f} mV, rise {rise * 1e9:.1f} ns, fall {fall * 1e9:.1f} ns", flush=True)
        law["amplitude_v"].append(amplitude)
        law["gate_v"].append(float(gate.max() - gate.min()) / 2)
        law["step_v"].append(step)
        law["rise_s"].append(rise)
        law["fall_s"].append(fall)
    return passive_gain, law


def chain_sweeps(receiver):
    """det, gain1 and gain2 differences over vtest, finely and then up to the largest step."""
    ng = receiver.ng
    columns = {"vtest": [], "det": [], "g1": [], "g2": []}
    for start, stop, step in (FINE_SWEEP, WIDE_SWEEP):
        ng.command(f"dc vtest {start:g} {stop:g} {step:g}")
        columns["vtest"].append(ng.vector("v-sweep"))
        columns["det"].append(difference(ng, RX_DET))
        columns["g1"].append(difference(ng, RX_G1))
        columns["g2"].append(difference(ng, RX_G2))
    # the wide sweep repeats the fine one's last point
    return {key: np.concatenate([value[0], value[1][1:]]) for key, value in columns.items()}


def increasing_part(inputs, outputs):
    """Points where the input rises above every earlier one, for a transfer table."""
    keep, top = [], -np.inf
    for index, value in enumerate(inputs):
        if value > top:
            keep.append(index)
            top = value
    keep = np.array(keep)
    return inputs[keep], outputs[keep]


def pole(frequency, response):
    """Frequency at which |response| falls 3 dB below its value at the lowest frequency.

    A stage that stays within 3 dB up to the top of the sweep gets the top frequency, which
    the model's 5 ns step cannot tell from no pole at all.
    """
    magnitude = np.abs(response)
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude <= level)
    if below.size == 0:
        print(f"note: no -3 dB point below {frequency[-1]:g} Hz, taken as a pole there", flush=True)
        return float(frequency[-1])
    k = below[0]
    fraction = (math.log(magnitude[k - 1]) - math.log(level)) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1])))


def receiver_runs(ng, root, workdir):
    receiver = bench.load(ng, root, workdir, "benches/model.sp")
    result, _ = receiver.trim_at_corner()
    found = receiver.decision_point(result.code)
    print(f"decision point at the corner {found.point * 1e3:.4f} mV (trips {(found.rise - found.baseline) * 1e3:.4f} "
          f"and {(found.fall - found.baseline) * 1e3:.4f} mV), code {result.code}", flush=True)

    # DC transfer, and the comparator's trips read off it at the two vtest trips
    sweep = chain_sweeps(receiver)
    idle = float(np.interp(0.0, sweep["vtest"], sweep["det"]))
    trip_rise = float(np.interp(found.rise_vtest, sweep["vtest"], sweep["g2"]))
    trip_fall = float(np.interp(found.fall_vtest, sweep["vtest"], sweep["g2"]))
    first_in, first_out = increasing_part(sweep["det"], sweep["g1"])
    second_in, second_out = increasing_part(sweep["g1"], sweep["g2"])

    # poles, each stage loaded by the next
    ng.command("alterparam vtest_ac = 1")
    ng.command("reset")
    ng.command("ac dec 10 1e3 1e9")
    frequency = np.real(ng.vector("frequency"))
    det, g1, g2 = difference(ng, RX_DET), difference(ng, RX_G1), difference(ng, RX_G2)
    first_pole, second_pole = pole(frequency, g1 / det), pole(frequency, g2 / g1)

    # noise referred to the detector output
    # The deck's .save list holds node voltages only, and .noise writes nothing without its own.
    ng.command("save onoise_spectrum onoise_total inoise_spectrum inoise_total")
    ng.command("noise v(xrx.g2p, xrx.g2n) vtest dec 20 500 600k")
    # the integrated figures land in the newest plot, the spectra in the one before it
    totals = ng.plot()
    ng.command(f"setplot noise{int(totals[len('noise'):]) - 1}")
    noise_frequency = np.real(ng.vector("frequency"))
    output = np.real(ng.vector("onoise_spectrum"))
    ng.command("ac dec 20 500 600k")
    gain_frequency = np.real(ng.vector("frequency"))
    chain = np.abs(difference(ng, RX_G2) / difference(ng, RX_DET))
    density = output / post.chain_gain_at(noise_frequency, gain_frequency, chain)
    ng.command("alterparam vtest_ac = 0")
    ng.command("reset")
    print(f"chain: gain1 {np.interp(idle + 2e-3, first_in, np.gradient(first_out, first_in)):.2f} "
          f"with a pole at {first_pole / 1e6:.3f} MHz, gain2 {abs(g2[0] / g1[0]):.2f} at {second_pole / 1e6:.3f} MHz, "
          f"comparator trips {trip_rise * 1e3:+.3f} and {trip_fall * 1e3:+.3f} mV, "
          f"noise {measure.integrated_noise(noise_frequency, density) * 1e6:.2f} uV rms", flush=True)

    # the receiver's own step at four levels
    steps = {}
    for level in AGREEMENT_LEVELS:
        ng.command(f"alterparam emf={model.port_emf(level):.6g}")
        ng.command("reset")
        ng.command(f"tran 10n {RECEIVER_STOP}")
        t = ng.vector("time")
        steps[level] = measure.mean_step(t, difference(ng, RX_DET), on=model.STEP_WINDOW,
                                         before=model.IDLE_WINDOW)
    record = {
        "trim_code": result.code,
        "idle_v": idle,
        "decision_point_v": found.point,
        "decision_rise_v": found.rise - found.baseline,
        "decision_fall_v": found.fall - found.baseline,
        "gain1": {"input_v": list(first_in), "output_v": list(first_out), "pole_hz": first_pole},
        "gain2": {"input_v": list(second_in), "output_v": list(second_out), "pole_hz": second_pole},
        "comparator": {"rise_v": trip_rise, "fall_v": trip_fall},
        "noise": {"frequency_hz": list(noise_frequency), "density_v": list(density)},
        "transistor_steps_v": {str(level): step for level, step in steps.items()},
    }
    return record, steps


def run():
    root, workdir, ng = bench.start("model.log")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    began = time.monotonic()

    record, transistor_steps = receiver_runs(ng, root, workdir)
    receiver_done = time.monotonic()
    passive_gain, law = detector_runs(ng, root, workdir, record["trim_code"],
                                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    detector_done = time.monotonic()
    record.update({"corner": corner, "vdd": float(os.environ["SIGNOFF_VDD"]),
                   "temp": float(os.environ["SIGNOFF_TEMP"]), "passive_gain": passive_gain, "detector": law})
    path = workdir / "model_parameters.json"
    path.write_text(json.dumps(record, indent=1))

    # the model, from the record just written
    parameters = model.load(path)
    trips = model.trips(parameters)
    print(f"model: passive gain {passive_gain:.4f}, trips at the detector output {trips.rise * 1e3:+.4f} and "
          f"{trips.fall * 1e3:+.4f} mV (width {trips.width * 1e3:.4f} mV, offset correction "
          f"{trips.correction * 1e3:+.4f} mV)", flush=True)

    model_steps = {level: model.burst_step(parameters, level) for level in AGREEMENT_LEVELS}
    for level in AGREEMENT_LEVELS:
        print(f"step at {level} dBm: model {model_steps[level] * 1e3:.4f} mV, transistors "
              f"{transistor_steps[level] * 1e3:.4f} mV, "
              f"{20 * math.log10(model_steps[level] / transistor_steps[level]):+.3f} dB", flush=True)
    worst_level, worst = model.agreement(model_steps, transistor_steps)
    bench.figure("agreement_db", abs(worst))

    # from -40 dBm at every corner, although the specification asks for it at tt alone
    levels = model.levels_dbm(PATTERN_LOW_TYPICAL, PATTERN_HIGH)
    results = model.pattern_errors(parameters, levels, SEED)
    for level in levels:
        print(f"pattern at {level:g} dBm: reads {''.join(str(bit) for bit in results[level].reads)}, "
              f"{results[level].errors} errors", flush=True)
    bench.figure("pattern_errors", sum(results[level].errors for level in levels if level >= PATTERN_LOW))
    bench.figure("pattern_errors_typical", sum(result.errors for result in results.values()))

    errors, total, rate, bound = model.error_rate(parameters, BER_LEVEL, BER_BITS, BER_STREAMS, SEED)
    print(f"error rate at {BER_LEVEL} dBm: {errors} errors in {total} bits, 95% bound {bound:.3g}", flush=True)
    bench.figure("ber_minus40", bound)
    print(f"timing: receiver runs {receiver_done - began:.1f} s, detector runs "
          f"{detector_done - receiver_done:.1f} s, model {time.monotonic() - detector_done:.1f} s", flush=True)
    return 0


def main():
    try:
        return run()
    except (SimulationError, model.ParameterError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"bench model failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
