"""Scratch (the recorded attempts, ffe_output_offset): the model's eye at the ffe output folded as the lane folds it, with the
decision threshold moved by an offset Vos (the ffe's output offset): height = lowest one - highest zero around
Vos is unchanged, so the margin left is height/2 - |Vos|; width = span of phases where ones and zeros are
separated at Vos.   python3 eye_vs_offset.py EYE_DUMP PARAMS"""
import sys
from pathlib import Path
import numpy as np
sys.path.insert(0, "/work/main/build/attempts/src_head/model")
import train  # noqa
eye, params = sys.argv[1], sys.argv[2]
t, vffe, vla, _, bits = train.read_eye_dump(eye)
ui = 800e-12
d0 = train.peak_delay(params) - ui / 2
use = [x for x in bits if x[1] + d0 - 2 * ui >= t[0]][:127]
lab = np.array([x[2] for x in use])
import measure
for vos in (0, 0.009, 0.0276, 0.045):
    e = measure.eye_search(t, vffe - vos, use[0][1], ui, lab, d0 + np.arange(-16, 17) * ui / 16)
    print(f"Vos {vos * 1e3:5.1f} mV: eye at the ffe output {e.height * 1e3:6.1f} mV / {e.width:.3f} UI "
          f"(vertical margin left {e.height * 1e3 / 2 - vos * 1e3:5.1f} mV)")
