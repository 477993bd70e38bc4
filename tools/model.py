#!/usr/bin/env python3
"""Sensor model against the transistors, and the model's fine-mode figures (command bench)."""

import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
import tsense_meas as meas  # noqa: E402
import whole  # noqa: E402

MASTER_CURVE = whole.ROOT / "benches" / "mastercurve.inc"
AGREEMENT_TEMPS = (0, 37, 70)
NOISE_TEMP = 70
NOISE_READINGS = 30
FINE_CONVERSIONS = 64
JITTER = 0.052


def label(temp):
    return f"t{temp:g}".replace("-", "m").replace(".", "p")


def run_blocks(env, temps):
    """Chain runs at every temperature, one ngspice run a temperature; the
    model's parameters at each temperature."""
    folder = env.folder / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    labelled = [(label(temp), temp) for temp in temps]
    text = blocks.run_chain(folder, env.header, env.netlist, labelled,
                            (env.vdd, env.vdig), whole.core_slot, corner=env.corner)
    values = blocks.parse_printed(text, [name for name, _ in labelled])
    return {temp: blocks.model_parameters(values, label(temp)) for temp in temps}


def run_noise(env, temp):
    """Noise estimates of the sinks and a comparator at temp, from .noise."""
    folder = env.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    with whole.core_slot():
        text = blocks.simulate(folder, "noise", blocks.noise_deck(env.header, env.netlist, temp))
    return blocks.noise_estimates(folder, text)


def model_readings(params, folder, fine=False, jitter=0.0, readings=1, seed=1):
    run = dict(params, FINE=int(fine), JITTER=jitter, READINGS=readings,
               CLOCK_SEED=seed, SEED=seed)
    vvp = blocks.compile_model(folder, run)
    conversions = FINE_CONVERSIONS if fine else meas.CONVERSIONS
    return blocks.run_model(vvp, folder, conversions=conversions)


def fine_value(reading):
    """Mean count of a fine reading: data carries six fractional bits."""
    return reading.data / FINE_CONVERSIONS


def main():
    try:
        env = whole.environment()
        coefficients, _ = meas.read_master_curve(MASTER_CURVE)
    except (whole.SimulationError, meas.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # block runs and transistor readings side by side, one core slot each
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            transistors = pool.submit(whole.run_temperatures, env, AGREEMENT_TEMPS)
            blocks_run = pool.submit(run_blocks, env, meas.ERROR_TEMPS)
            noise_run = pool.submit(run_noise, env, NOISE_TEMP)
            params = blocks_run.result()
            estimates = noise_run.result()
            outcomes = transistors.result()
    except (blocks.BlockError, whole.SimulationError, meas.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if whole.report_failures("model", outcomes, sys.stderr):
        return 1

    try:
        # agreement: one fast reading of the model without jitter at each temperature
        print("# model against transistors, untrimmed, fast mode, edge-time D")
        print("#   T (C)   D model   D bench   D transistors   T model   T transistors")
        worst = 0.0
        for outcome in outcomes:
            temp = outcome.temp
            model_params, bench = params[temp]
            (env.folder / f"params_{label(temp)}.txt").write_text(
                "".join(f"{name} {value!r}\n" for name, value in model_params.items()))
            reading = model_readings(model_params, env.folder / f"model_{label(temp)}")[0]
            if not reading.valid:
                raise blocks.BlockError(f"model reading at {temp:g} C is not valid")
            d_model = reading.d(blocks.FCLK)
            d_bench = sum(bench) / 2
            d_transistors = outcome.reading.d
            t_model = meas.master_temp(coefficients, d_model)
            t_transistors = meas.master_temp(coefficients, d_transistors)
            worst = max(worst, abs(t_model - t_transistors))
            print(f"#  {temp:6g}   {d_model:8.3f}   {d_bench:8.3f}   {d_transistors:12.3f}"
                  f"   {t_model:8.3f}   {t_transistors:12.3f}")

        # fine mode with clock jitter and the noise estimates
        folder = env.folder / "fine_noise"
        noise = model_readings(dict(params[NOISE_TEMP][0], **estimates), folder, fine=True,
                               jitter=JITTER, readings=NOISE_READINGS, seed=1)
        if not all(reading.valid for reading in noise):
            raise blocks.BlockError("a fine reading at the noise temperature is not valid")
        temps_read = [meas.master_temp(coefficients, fine_value(reading)) for reading in noise]
        fine_noise = 3 * statistics.stdev(temps_read)

        fine = {}
        for temp in meas.ERROR_TEMPS:
            reading = model_readings(dict(params[temp][0], **estimates),
                                     env.folder / f"fine_{label(temp)}",
                                     fine=True, jitter=JITTER, seed=2)[0]
            if not reading.valid:
                raise blocks.BlockError(f"fine reading at {temp:g} C is not valid")
            fine[temp] = fine_value(reading)
        errors = meas.reading_errors(coefficients, fine)
    except (blocks.BlockError, meas.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"# noise estimates from .noise at {NOISE_TEMP} C: sink current "
          f"{estimates['NOISE_I']:.2e} rms relative over a ramp, comparator "
          f"{estimates['NOISE_CMP'] * 1e6:.0f} uV rms at its input")
    print(f"# fine mode, {JITTER:.1%} clock jitter: {NOISE_READINGS} readings at "
          f"{NOISE_TEMP} C, mean count {statistics.mean(fine_value(r) for r in noise):.3f}")
    print("# fine-mode error after the trim: " +
          ", ".join(f"{temp:g} C {error:+.3f}" for temp, error in errors.items()))
    print(f"agreement_c = {worst:.4f}")
    print(f"fine_noise_c = {fine_noise:.4f}")
    print(f"fine_error_c = {meas.worst_error(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
