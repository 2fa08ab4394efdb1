"""Tests of the ngspice runner"""

import os
import subprocess
import sys

import pytest

from reaxt import spice

REPOSITORY = spice.REPOSITORY
AXA1 = REPOSITORY / "cells" / "reaxt_axa1_1" / "reaxt_axa1_1.spice"

INVERTER = """* inverter deck of the runner tests
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VIN a 0 PWL(0 0 1n 0 1.02n 1.2)
X1 y a vdd 0 sg13g2_inv_1
{extra}
.control
{limit}
tran 10p 3n
meas tran fall_time when v(y)=0.6 fall=1
{measure}
.endc
.end
"""


def deck(extra="", limit="stop after 20000", measure=""):
    return INVERTER.format(extra=extra, limit=limit, measure=measure)


def without_pdk_root():
    return {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}


def run_check(environment):
    return subprocess.run(
        [sys.executable, "-m", "reaxt.study.truth", "check", "reaxt_axa1_1", "--netlist", str(AXA1)],
        cwd=REPOSITORY, env=environment, capture_output=True, text=True, check=False,
    )


# Environment

def test_inherited_wrong_kit_name_is_replaced(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    run = spice.run(deck(), "inverter", tmp_path)
    fall = spice.read_measures(run.log, ["fall_time"])["fall_time"]
    assert 1.0e-9 < fall < 1.2e-9
    assert run.version.startswith("ngspice-")


def test_runner_sets_one_thread(tmp_path):
    spice.run(deck(), "inverter", tmp_path)
    assert "set num_threads=1" in (tmp_path / "inverter" / ".spiceinit").read_text(encoding="utf-8")
    assert spice.environment()["OMP_NUM_THREADS"] == "1"
    assert spice.environment()["PDK"] == "ihp-sg13g2"


def test_missing_pdk_root_fails_plainly(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run(deck(), "inverter", tmp_path)
    result = run_check(without_pdk_root())
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT" in lines[0]


def test_wrong_pdk_root_fails_plainly(tmp_path):
    result = run_check(dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT" in lines[0]


# Failures

def test_syntax_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="Error"):
        spice.run(deck(extra="VBAD bad 0 DC abc"), "syntax", tmp_path)


def test_ignored_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ignored"):
        spice.run(deck(extra="R1 a"), "ignored", tmp_path)


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(deck(measure="meas tran never when v(y)=5 rise=1"), "measure", tmp_path)


def test_step_limit_stops_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="step limit"):
        spice.run(deck(limit="stop after 50"), "limit", tmp_path)


def test_deck_without_step_limit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no step limit"):
        spice.run(deck(limit=""), "unbounded", tmp_path)


def test_more_threads_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="num_threads=4"):
        spice.run(deck(limit="set num_threads=4\nstop after 20000"), "threads", tmp_path)


# Pool

def test_pool_runs_each_deck_in_its_own_folder(tmp_path):
    runs = spice.run_pool([(deck(), "first", tmp_path), (deck(), "second", tmp_path)], workers=2)
    assert [run.folder.name for run in runs] == ["first", "second"]
    assert all(run.log.is_file() for run in runs)


def test_pool_reports_a_failed_deck(tmp_path):
    jobs = [(deck(), "good", tmp_path), (deck(extra="VBAD bad 0 DC abc"), "bad", tmp_path)]
    with pytest.raises(spice.SpiceError, match="bad"):
        spice.run_pool(jobs, workers=2)


@pytest.mark.parametrize("workers", [0, 1.5, None])
def test_pool_needs_a_worker_count(workers):
    with pytest.raises(spice.SpiceError, match="worker count"):
        spice.run_pool([], workers=workers)


# Log parser

def test_measures_are_read(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: header\nfall_time           =  1.075573e-09\nrise_time = 2e-09 at= 1\n", encoding="utf-8")
    assert spice.read_measures(log, ["fall_time", "rise_time"]) == {"fall_time": 1.075573e-09, "rise_time": 2e-09}


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.read_measures(tmp_path / "ngspice.log", ["fall_time"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("fall_time = 1.07e-09\n", "missing"),
        ("fall_time = 1.07e-09\nrise_time = 1.0x7e-09\n", "no number"),
        ("fall_time = 1.07e-09\nfall_time = 1.07e-09\nrise_time = 1e-9\n", "twice"),
        ("", "missing"),
    ],
)
def test_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text, encoding="utf-8")
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_measures(log, ["fall_time", "rise_time"])
