"""The flyback RE against the card's re at the section and temperature, and Rb and Rc against rbx
and rcx as ratios; Rc also holds part of rci, so those two are printed and not judged."""

from .base import Finding

LIMIT = 0.10


def check(model):
    measured, card = model.metadata["extrinsic"], model.metadata["extrinsic"]["card"]
    offset = measured["re"] / card["re"] - 1
    ratios = f"Rb/rbx {measured['rb'] / card['rbx']:.3f}, Rc/rcx {measured['rc'] / card['rcx']:.3f}"
    text = (f"flyback RE {measured['re']:.4g} ohm against the card's re {card['re']:.4g} ohm at "
            f"{model.temp_c:g} C ({offset * 100:+.2f}%); {ratios}")
    if abs(offset) > LIMIT:
        return [Finding("extrinsic", "re", offset, text, severity=abs(offset))]
    return []


def ratios(model):
    measured, card = model.metadata["extrinsic"], model.metadata["extrinsic"]["card"]
    return {"re": measured["re"] / card["re"], "rb/rbx": measured["rb"] / card["rbx"],
            "rc/rcx": measured["rc"] / card["rcx"]}
