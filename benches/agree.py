#!/usr/bin/env python3
"""The model against the whole circuit across range 3, both at the code the model's search picks."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model as bench  # noqa: E402
from dialrange import CAL_OHMS, CAL_RANGE, DECADE_START, ModelError  # noqa: E402
from measure import CAL_HZ, MeasureError, error_pct, worst  # noqa: E402
from trim import simulate  # noqa: E402

# no term of the model is taken on range 3
RANGE = 3
POINTS_HZ = (0.4e6, 0.5e6, 1.58e6, 4.545e6, 5e6, 6e6)
WORKERS = 2


def film(hertz):
    """The film on range 3 that a nominal part reads at `hertz`."""
    return CAL_OHMS * CAL_HZ / hertz * DECADE_START[RANGE] / DECADE_START[CAL_RANGE]


def label(hertz):
    return f"{hertz / 1e6:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    converter, _, _, _, _ = bench.calibrated_model(folder, float(os.environ["SIGNOFF_VDD"]))
    code = converter.code
    print(f"code = {code}")

    predicted = [converter.frequency(RANGE, film(hertz), code) for hertz in POINTS_HZ]

    def transistors(case):
        index, (hertz, guess) = case
        period = simulate(folder, f"agree_{index}", RANGE, code, 0, f"{film(hertz):.6g}", guess)
        if period is None:
            raise MeasureError(f"no oscillation at {film(hertz):.6g} Ohm on range {RANGE}")
        return 1 / period

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measured = list(pool.map(transistors, enumerate(zip(POINTS_HZ, predicted))))

    errors = []
    for hertz, model_hz, circuit_hz in zip(POINTS_HZ, predicted, measured):
        errors.append(error_pct(model_hz, circuit_hz))
        print(f"film_ohm_{label(hertz)} = {film(hertz):.6g}")
        print(f"model_mhz_{label(hertz)} = {model_hz / 1e6:.5f}")
        print(f"circuit_mhz_{label(hertz)} = {circuit_hz / 1e6:.5f}")
        print(f"error_pct_{label(hertz)} = {errors[-1]:.3f}")
    print(f"error_signed_pct = {worst(errors):.3f}")
    print(f"error_pct = {abs(worst(errors)):.3f}")
    print(f"agree_cpu_s = {bench.cpu_seconds():.1f}")
    wrong = bench.negative(converter.timer.delay)
    if wrong:
        sys.exit("agree: " + "; ".join(wrong))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError) as failure:
        sys.exit(f"agree: {failure}")
