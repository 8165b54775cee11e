# ============================================================================
# model_accuracy.py  Trimmed inaccuracy of the model in precise mode
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

from benches import a1_residual, model_params
from benches.model_run import ModelRunError, compile_model, read_words, run_model
from escat.linearizer import load_coefficients, mu_to_celsius, trim_gain, trimmed_celsius
from escat.words import WordError, mu_from_word

TEMPS = (-40, -15, 10, 25, 50, 75, 100, 125)
BLOCK_TEMPS = (-40, 10, 60, 125)   # front-end runs; the model's values between them are cubic
# The other supplies at tt run at the ends alone and take the curvature of
# the corner's supply. Over the tt runs without mismatch this moved no R1
# drop or V_BEH by more than 0.42 uV and no ratio by more than 3 ppm.
END_TEMPS = (-40, 125)
TRIM_TEMP = 25
TRIM_VDD = 3.3
TT_SUPPLIES = (2.5, 3.3, 3.6)      # read at tt besides the corner's own supply
ERROR_FILE = "model_accuracy_errors.txt"
# A1's residual after chopping comes from a clocked run at each supply.
# Setting this variable to "zero" leaves it out, for design comparisons.
RESIDUAL_SWITCH = "ESCAT_A1_RESIDUAL"


class AccuracyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Trim and worst error
# ----------------------------------------------------------------------------

def trimmed_errors(readings, trim_reading, trim_temp=TRIM_TEMP):
    """Error of each reading after the PTAT trim taken from trim_reading at trim_temp.

    readings maps (vdd, temp) to degrees C.
    """
    if trim_reading is None:
        raise AccuracyError(f"no reading at the trim point, {trim_temp} C and {TRIM_VDD} V")
    gain = trim_gain(trim_reading, trim_temp)
    return {key: trimmed_celsius(reading, gain) - key[1] for key, reading in sorted(readings.items())}


def signed_worst(errors):
    """The error of largest magnitude with its sign and key; the first key in order wins a tie."""
    if not errors:
        raise AccuracyError("no errors to judge")
    key = max(sorted(errors), key=lambda k: abs(errors[k]))
    return errors[key], key


def supply_shift(readings, trim_reading, trim_temp=TRIM_TEMP):
    """Reading at trim_temp from the lowest supply of readings, less trim_reading."""
    supplies = sorted(vdd for vdd, temp in readings if temp == trim_temp)
    if not supplies or trim_reading is None:
        raise AccuracyError(f"no reading at {trim_temp} C to compare with the trim point")
    return readings[(supplies[0], trim_temp)] - trim_reading


def supplies_read(corner, corner_vdd):
    """Supplies read from -40 to 125 C: the corner's, and at tt the whole range."""
    supplies = set(TT_SUPPLIES) if corner == "tt" else set()
    return sorted(supplies | {corner_vdd})


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def residual_run(run_dir, vdd, corner_temp, results):
    """A function for model_params.with_residual that runs A1's clocked residual at vdd.

    The run starts from the crossing of the block runs at the corner's
    temperature. Each result goes into results by supply, with None when
    the residual is switched off.
    """
    def run(at_corner):
        if os.environ.get(RESIDUAL_SWITCH, "").lower() == "zero":
            results[vdd] = None
            return None
        header = model_params.supply_header(os.environ["SIGNOFF_HEADER"], run_dir, vdd)
        includes = a1_residual.includes_for(os.environ["SIGNOFF_NETLIST"])
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = a1_residual.clocked_offset(run_dir, header, includes, corner_temp, name=f"a1_residual_{vdd:g}v",
                                                start=a1_residual.nodesets(at_corner.gate))
        except a1_residual.ResidualError as error:
            raise AccuracyError(f"A1's clocked run at {vdd:g} V failed: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        results[vdd] = (result, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
        return result.offset
    return run


def convert(run_dir, program, vdd, params_by_temp, coefficients, temps):
    """First precise word of the model and escat_dig at each temperature, in degrees C."""
    readings, words = {}, {}
    for temp in temps:
        stem = f"model_{vdd:g}v_{temp:g}c"
        params_file = run_dir / f"{stem}.params"
        params_by_temp[float(temp)].write(params_file, f"benches/model_params.py at {vdd:g} V, {temp:g} C")
        log = run_model(run_dir, program, params_file.name, ["+range=1", "+words=1"], f"{stem}.log")
        (word,) = read_words(log, 1)
        words[(vdd, temp)] = word
        readings[(vdd, temp)] = mu_to_celsius(mu_from_word(word), coefficients)
    return readings, words


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"error: SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP must be set ({error})", file=sys.stderr)
        return 1

    supplies = supplies_read(corner, corner_vdd)
    try:
        coefficients = load_coefficients()
        program = compile_model(run_dir, "words")
        readings, words, residuals, trim_readings, below, loop, first = {}, {}, {}, {}, None, None, None
        order = [corner_vdd] + [vdd for vdd in supplies if vdd != corner_vdd]
        if TRIM_VDD not in supplies:
            order.append(TRIM_VDD)
        for vdd in order:
            centres = None if below is None else {temp: [vdd + value for value in pair] for temp, pair in below.items()}
            if first is None:
                params = model_params.extract(run_dir, TEMPS, block_temps=BLOCK_TEMPS, vdd=vdd)
                first = params
            elif vdd in supplies:
                # A2 is probed at the V_BEH that a run at every block temperature would hold.
                nearest = min(BLOCK_TEMPS, key=lambda temp: abs(temp - corner_temp))
                ends = model_params.extract(run_dir, END_TEMPS, vdd=vdd, centres=centres, loop=loop,
                                            probe_vbeh=model_params.at_temperature(first, nearest).values["vbeh_s0_c0"])
                params = model_params.bent_like(ends, first, TEMPS)
            else:
                # The trim supply runs at the corner's temperature as well,
                # for the static chopper states and the clocked run's start.
                both = model_params.extract(run_dir, sorted({TRIM_TEMP, corner_temp}), vdd=vdd, centres=centres,
                                            loop=loop,
                                            probe_vbeh=model_params.at_temperature(first, TRIM_TEMP).values["vbeh_s0_c0"])
                at_corner = model_params.at_temperature(both, corner_temp)
                params = {float(TRIM_TEMP): both[float(TRIM_TEMP)]}
            loop = loop or next(iter(params.values()))
            if below is None:
                below = {temp: [value.gate[f"centre_s{swap}"] - vdd for swap in (0, 1)] for temp, value in params.items()}
            run = residual_run(run_dir, vdd, corner_temp, residuals)
            params = model_params.with_residual(params, run, corner_temp, at_corner if vdd not in supplies else None)
            temps = sorted(params)
            got, got_words = convert(run_dir, program, vdd, params, coefficients, temps)
            (readings if vdd in supplies else trim_readings).update(got)
            words.update(got_words)
        trim_reading = {**readings, **trim_readings}.get((TRIM_VDD, TRIM_TEMP))
        errors = trimmed_errors(readings, trim_reading)
        worst, worst_key = signed_worst(errors)
        shift = supply_shift(readings, trim_reading)
    except (OSError, ValueError, subprocess.TimeoutExpired, model_params.ParamsError, ModelRunError,
            WordError, AccuracyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = ["# vdd_v  temp_c  word  reading_c  error_c (model, precise mode, trimmed at 25 C and 3.3 V)"]
    lines += [f"{vdd:6g}  {temp:6g}  {words[(vdd, temp)]:8d}  {readings[(vdd, temp)]:9.4f}  {errors[(vdd, temp)]:8.4f}"
              for vdd, temp in sorted(readings)]
    (run_dir / ERROR_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for vdd in sorted(residuals):
        if residuals[vdd] is None:
            print(f"A1 residual at {vdd:g} V: set to zero")
        else:
            result, cpu = residuals[vdd]
            print(f"A1 residual at {vdd:g} V: {1e6 * result.offset:.2f} uV, attempt {result.attempts} of {result.tried}, "
                  f"{cpu:.1f} CPU-s")
    if TRIM_VDD not in supplies:
        print(f"trim reading at {TRIM_TEMP} C and {TRIM_VDD:g} V: {trim_reading:.4f} C")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst error at {worst_key[1]:g} C and {worst_key[0]:g} V")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"supply_shift_c = {shift:.4f}")
    print(f"inaccuracy_c = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
