"""Characterise the blocks at the corner, train rx_ctrl on the model, and take the eye at its codes."""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

from benches import characterise as characterisation
from model import params as model_params
from model import stateye

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODE_NAMES = ("pole", "mix", "tap", "trim_i", "trim_q", "trim_e", "margin")
TRAINING_SEED = 1


def child_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_step(name, argv, run_dir):
    """Run one step in the project's root; its output goes to NAME.log and its figures are echoed."""
    log = run_dir / f"{name}.log"
    result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-4000:])
        raise RuntimeError(f"{name} failed (exit {result.returncode}); see {log}")
    return result.stdout.splitlines()


def echo(name, lines):
    """Echo a step's lines: its figures under the step's name, so none can pass for the bench's own."""
    for line in lines:
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if match and not line.startswith("#"):
            figure = match.group(1)
            print(f"{figure if figure.startswith(name) else f'{name}_{figure}'} = {match.group(2)}")
            continue
        text = line.lstrip("# ").rstrip()
        if text:
            print(f"# {name}: {text}")


def characterise(run_dir, corner=None):
    """benches.characterise at signoff's corner, or at a corner of build/corners outside signoff."""
    output = run_dir / "params.json"
    argv = [sys.executable, "-m", "benches.characterise", "--out", str(output),
            "--run-dir", str(run_dir / "characterise")]
    if not os.environ.get("SIGNOFF_HEADER"):
        argv += ["--corner", corner]
    echo("characterise", run_step("characterise", argv, run_dir))
    return model_params.load(output)


def threshold_mv(run_dir, corner, slicer, trim, margin):
    """A slicer's threshold at its trained codes, by characterisation's bisection at the corner."""
    argv = [sys.executable, "-m", "benches.characterise", "--threshold", f"{slicer},{trim},{margin}",
            "--run-dir", str(run_dir / f"threshold_{slicer}")]
    if not os.environ.get("SIGNOFF_HEADER"):
        argv += ["--corner", corner]
    lines = run_step(f"threshold_{slicer}", argv, run_dir)
    echo(f"threshold_{slicer}", lines)
    values = [line.split("=", 1)[1] for line in lines if line.startswith("threshold_mv =")]
    if len(values) != 1:
        raise RuntimeError(f"the threshold run printed {len(values)} thresholds, not one")
    return float(values[0])


def train(params_path, run_dir):
    """rx_ctrl in Icarus around the model until train_done; returns the codes it applied."""
    codes_path = run_dir / "codes.json"
    argv = [sys.executable, "-m", "benches.train", "--params", str(params_path), "--out", str(codes_path),
            "--trace", str(run_dir / "trace.csv"), "--seed", str(TRAINING_SEED),
            "--build-dir", str(run_dir / "train")]
    echo("train", run_step("train", argv, run_dir))
    codes = json.loads(codes_path.read_text())
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise RuntimeError(f"the trained codes lack {' '.join(missing)}")
    # after a failed calibration or scan the controller keeps the codes it holds, and so does the lane
    for flag in ("cal_fail", "scan_fail"):
        if flag not in codes:
            raise RuntimeError(f"the training result lacks {flag}")
        print(f"{flag} = {int(codes[flag])}")
    return {name: int(codes[name]) for name in CODE_NAMES}


def trained(run_dir, corner=None):
    """Parameters, trained codes and the model's eye at the aggressor's worst skew."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    start = child_cpu_s()
    params = characterise(run_dir, corner)
    codes = train(run_dir / "params.json", run_dir)
    skew, eye = stateye.worst_skew(params, codes)
    return params, codes, skew, eye, child_cpu_s() - start


def scan_code_gains(params, codes):
    """Boost, DC gain and gain at 6.25 GHz in dB at the trained pole and mix, pads to I summer."""
    return characterisation.boost_db(params.front_end.freq_hz, params.response(codes["pole"], codes["mix"]))


def print_eye(codes, skew, eye, params=None):
    for name in CODE_NAMES:
        print(f"code_{name} = {codes[name]}")
    if params is not None:
        boost, low, high = scan_code_gains(params, codes)
        print("# front end at the trained code, pads to I summer output, characterisation's .ac")
        print(f"scan_boost_db = {boost:.6g}")
        print(f"scan_dc_gain_db = {low:.6g}")
        print(f"scan_nyquist_gain_db = {high:.6g}")
    print(f"# model assumptions: {eye.assumptions()}")
    print(f"eye_width_ui = {eye.width_ui:.6g}")
    print(f"model_eye_height_1e12_mv = {eye.height_mv:.6g}")
    print(f"eye_centre_ps = {eye.centre_s * 1e12:.6g}")
    print(f"worst_skew_ps = {skew * 1e12:.6g}")
    print(f"rj_rms_ps = {eye.rj_rms_s * 1e12:.6g}")
    print(f"dj_pp_ps = {eye.dj_pp_s * 1e12:.6g}")
    print(f"noise_rms_mv = {eye.noise_rms_mv:.6g}")
