#!/usr/bin/env python3
"""The model's null test on the parameters of the blocks at this corner."""

import os
import subprocess
import sys

import model_params
from hr import MeasureError


def main():
    try:
        header, netlist, folder, vdd, flo = model_params.environment()
        die = model_params.run_blocks(folder / "blocks", flo, header, netlist, vdd)
        die["noise_v"] = model_params.run_noise(folder / "noise", flo, header, netlist)
        parameter_file = folder / "nominal.txt"
        model_params.write(die, parameter_file, "nominal die from benches/model_params.sp; tools/model_null.py")
        result = subprocess.run(["bash", str(model_params.ROOT / "tools" / "model_null.sh"), str(parameter_file)],
                                cwd=model_params.ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder / "null")))
        (folder / "model_null.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"the null test exited with {result.returncode}")
    except MeasureError as error:
        print(f"model_null: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(result.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
