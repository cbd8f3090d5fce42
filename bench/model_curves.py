"""The noise model's curves at one corner: ENC against detector capacitance, and the calibrated
code against a comparator offset.

The channel calibrates with its 2 pF detector, as the model bench does; the model's decks then run
at that code for each detector capacitance. The detector capacitance counts the bench's 0.1 pF test
capacitor, so the smallest point is that capacitor alone. Both curves, and the transistor .noise
estimate at 2 pF, go to model_curves.csv in the run folder, and the figures at the ends of each
curve are printed.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import enc
import enc_model
import harness
import model
from measure import MeasureError

DETECTORS = [0.1e-12, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12]
OFFSETS = np.linspace(-3, 3, 13) * model.OFFSET_SIGMA


def write_curves(path, detectors, electrons, offsets, codes, transistor):
    with open(path, "w") as handle:
        handle.write("curve,x,y\n")
        handle.write(f"transistor_enc_e,2e-12,{transistor:.6g}\n")
        for detector, value in zip(detectors, electrons):
            handle.write(f"enc_e,{detector:.4g},{value:.6g}\n")
        for offset, code in zip(offsets, codes):
            handle.write(f"code,{offset:.4g},{code}\n")


def main():
    try:
        env = harness.environment()
        folder = env["SIGNOFF_DIR"]
        code = int(enc.calibrate(env, folder)["cal_code"])
        electrons = []
        calibration = None
        for detector in DETECTORS:
            squares, _, _, parameters = model.model_run(env, folder, code,
                                                        detector - enc.TEST_CAPACITANCE)
            electrons.append(enc_model.enc_electrons(squares)["total"])
            if abs(detector - 2e-12) < 1e-15:
                calibration = parameters
        codes = [enc_model.calibration(calibration, offset)["code"] for offset in OFFSETS]
        transistor = model.transistor_enc(env, folder, code)["enc_e"]
        write_curves(os.path.join(folder, "model_curves.csv"), DETECTORS, electrons, OFFSETS, codes,
                     transistor)
    except (MeasureError, enc_model.ModelError) as error:
        return harness.fail(error)
    harness.report({"cal_code": code, "transistor_enc_e": transistor,
                    "enc_e_min_detector": electrons[0], "enc_e_max_detector": electrons[-1],
                    "code_offset_minus": codes[0], "code_offset_plus": codes[-1]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
