# ---------------------------------------------------------------------------
# layouts.py  PNG pictures of the drawn core blocks
# ---------------------------------------------------------------------------
#
# Run by `make pictures` after `make layout`:
#   klayout -zz -r doc/layouts.py -rd gds=build/gds -rd out=doc/figures

import os

import pya

BLOCKS = ["bias_reference", "oscillator", "pwm_comparator", "error_amplifier", "feedback_divider"]
WIDTH = 640


def main():
    source = globals().get("gds") or "build/gds"
    target = globals().get("out") or "doc/figures"
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    os.makedirs(target, exist_ok=True)
    for name in BLOCKS:
        path = os.path.join(source, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"error: {path} is missing; run make layout first")
        view = pya.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(properties)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()
        box = view.cellview(0).cell.dbbox()
        height = max(120, int(WIDTH * box.height() / box.width()))
        view.save_image(os.path.join(target, f"layout_{name}.png"), WIDTH, min(height, 960))
        print(f"wrote {target}/layout_{name}.png ({box.width():.0f} x {box.height():.0f} um)")


main()
