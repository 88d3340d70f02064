import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import train
from tests.cases.synthetic_params import synthetic

ROOT = Path(__file__).resolve().parent.parent
LONG = ROOT / "tests" / "cases" / "synthetic_long.json"


def test_training_reaches_tracking_from_another_folder(tmp_path):
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "train.py"), str(LONG), "--folder", "run"],
                            cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr[-2000:]
    codes = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(codes) == {"off", "thr", "pi", "words"}
    assert 0 < int(codes["words"]) < train.WORD_LIMIT
    assert (tmp_path / "run" / "sim_build").is_dir()


def test_training_without_pulses_fails(tmp_path):
    flat = dataclasses.replace(synthetic("long"), pulse=[0.0] * 1920)
    path = tmp_path / "flat.json"
    flat.save(path)
    with pytest.raises(train.TrainingError):
        train.train(path, tmp_path / "run", 1, "long")


def test_training_refuses_bad_inputs(tmp_path):
    with pytest.raises(train.TrainingError):
        train.train(LONG, tmp_path, 1, "medium")
    path = tmp_path / "garbled.json"
    path.write_text("{")
    with pytest.raises(Exception):
        train.train(path, tmp_path, 1, "long")
