# ============================================================================
# model_accuracy.py  Trimmed inaccuracy of the model in precise mode
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

from benches import model_params
from benches.model_run import ModelRunError, compile_model, read_words, run_model
from escat.linearizer import load_coefficients, mu_to_celsius, trim_gain, trimmed_celsius
from escat.words import WordError, mu_from_word

TEMPS = (-40, -15, 10, 25, 50, 75, 100, 125)
BLOCK_TEMPS = (-40, 10, 60, 125)   # front-end runs; the model's values between them are cubic
TRIM_TEMP = 25
ERROR_FILE = "model_accuracy_errors.txt"


class AccuracyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Trim and worst error
# ----------------------------------------------------------------------------

def trimmed_errors(readings, trim_temp=TRIM_TEMP):
    """Error of each reading after the PTAT trim taken from the reading at trim_temp."""
    if trim_temp not in readings:
        raise AccuracyError(f"no reading at the trim temperature {trim_temp} C")
    gain = trim_gain(readings[trim_temp], trim_temp)
    return {temp: trimmed_celsius(reading, gain) - temp for temp, reading in sorted(readings.items())}


def signed_worst(errors):
    """The error of largest magnitude, with its sign; the lower temperature wins a tie."""
    if not errors:
        raise AccuracyError("no errors to judge")
    temp = max(sorted(errors), key=lambda t: abs(errors[t]))
    return errors[temp], temp


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def convert(run_dir, program, params_by_temp, coefficients):
    """First precise word of the model and escat_dig at each temperature, in degrees C."""
    readings, words = {}, {}
    for temp in TEMPS:
        params_file = run_dir / f"model_{temp:g}c.params"
        params_by_temp[float(temp)].write(params_file, f"benches/model_params.py at {temp:g} C")
        log = run_model(run_dir, program, params_file.name, ["+range=1", "+words=1"], f"model_{temp:g}c.log")
        (word,) = read_words(log, 1)
        words[temp] = word
        readings[temp] = mu_to_celsius(mu_from_word(word), coefficients)
    return readings, words


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        coefficients = load_coefficients()
        params = model_params.extract(run_dir, TEMPS, block_temps=BLOCK_TEMPS)
        program = compile_model(run_dir, "words")
        readings, words = convert(run_dir, program, params, coefficients)
        errors = trimmed_errors(readings)
        worst, worst_temp = signed_worst(errors)
    except (OSError, ValueError, subprocess.TimeoutExpired, model_params.ParamsError, ModelRunError,
            WordError, AccuracyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = ["# temp_c  word  reading_c  error_c (model, precise mode, trimmed at 25 C)"]
    lines += [f"{temp:7g}  {words[temp]:8d}  {readings[temp]:9.4f}  {errors[temp]:8.4f}" for temp in TEMPS]
    (run_dir / ERROR_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst error at {worst_temp:g} C")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"inaccuracy_c = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
