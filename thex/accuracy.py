"""The playback's error formula, per Y class: | |Y_model| - |Y_device| | / max(|Y_device|, A/0.05)."""

import numpy as np

FLOOR_SIEMENS = 1e-9  # the bound for numerical noise, in every class
FLOOR_SHARE = 0.05
CLASSES = {"y11": (0, 0), "y12": (0, 1), "y21": (1, 0), "y22": (1, 1)}


def class_errors(y_model, y_device):
    """Per class, the error at each frequency."""
    errors = {}
    for name, (i, j) in CLASSES.items():
        model_size, device_size = np.abs(y_model[..., i, j]), np.abs(y_device[..., i, j])
        errors[name] = np.abs(model_size - device_size) / np.maximum(device_size, FLOOR_SIEMENS / FLOOR_SHARE)
    return errors


def worst_errors(y_model, y_device):
    return {name: float(np.max(values)) for name, values in class_errors(y_model, y_device).items()}
