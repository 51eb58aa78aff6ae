import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

pytestmark = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")),
                                reason="needs ngspice and iverilog")


def test_controller_loads_from_a_folder_with_capitals(tmp_path):
    # ngspice lowercases sim_args, so the image must load from a folder whose path it would change
    folder = tmp_path / "Run With Capitals"
    folder.mkdir()
    image = loop.build_controller(folder)
    assert image.lower() == image and (folder / image).exists()

    inputs = ["d_hk_clk", "d_rst_n"] + ["d_low"] * (len(loop.INPUTS) - 2)
    outputs = " ".join("d_" + name for name in loop.OUTPUTS)
    deck = "\n".join([
        "* controller image from a relative path",
        "vlow low 0 0",
        "vclk hk_clk 0 pulse(0 1.8 2n 0.1n 0.1n 9.9n 20n)",
        "vrst rst_n 0 pwl(0 0 5n 0 5.1n 1.8)",
        ".model bridge_in adc_bridge(in_low=0.9 in_high=0.9)",
        "ain [low hk_clk rst_n] [d_low d_hk_clk d_rst_n] bridge_in",
        f'.model control d_cosim simulation="ivlng" sim_args=["{image}"]',
        f"acontrol [{' '.join(inputs)}] [{outputs}] control",
        ".model bridge_out dac_bridge(out_low=0 out_high=1.8)",
        "aout [d_preset] [preset] bridge_out",
        "rpreset preset 0 100k",
        ".control",
        "tran 0.1n 30n",
        "print v(preset)[5] v(preset)[290]",
        ".endc",
        ".end", ""])
    (folder / "cosim.sp").write_text(deck)

    # A controller that never loads leaves ngspice waiting, so the run has a time limit.
    done = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    levels = {name: float(value) for name, value in
              (line.split(" = ") for line in done.stdout.splitlines() if line.startswith("v(preset)["))}
    assert levels == pytest.approx({"v(preset)[5]": 0.0, "v(preset)[290]": 1.8})
