"""Trim search, code records and word table."""

import itertools
import pathlib
import sys
import tomllib
import types

import pytest

from mislope import channel, trim

CASES = pathlib.Path(__file__).parent / "cases"
BASE_UNITS = 117
PEDESTAL = 5


def dac_channel(known_word, target):
    """Codes of a ramp with 117 base units plus the word, whose exact code at known_word is the target."""
    scale = (target - PEDESTAL) * (BASE_UNITS + known_word)
    return lambda word: round(PEDESTAL + scale / (BASE_UNITS + word))


def counting(read_code):
    calls = []

    def read(word):
        calls.append(word)
        return read_code(word)
    return read, calls


# Search on synthetic channels

@pytest.mark.parametrize("known_word", range(32))
def test_search_finds_known_word(known_word):
    result = trim.search(dac_channel(known_word, 200.4), 200.4)
    assert result.word == known_word
    assert abs(result.residual) <= 0.6


@pytest.mark.parametrize("known_word", range(32))
@pytest.mark.parametrize("offset", [-0.8, 0.8])
def test_search_between_codes(known_word, offset):
    # Two codes per word, with the target 0.8 codes to either side of the known word's code
    result = trim.search(lambda word: 232 - 2 * word, 232 - 2 * known_word + offset)
    assert result.word == known_word


def test_search_on_linear_channel():
    # Two codes per word, so a reversed search or a doubled step lands several codes off
    assert trim.search(lambda word: 232 - 2 * word, 200).word == 16
    assert trim.search(lambda word: 232 - 2 * word, 190).word == 21
    assert trim.search(lambda word: 232 - 2 * word, 189.2).word == 21
    assert trim.search(lambda word: 232 - 2 * word, 188.8).word == 22


def test_search_reads_each_word_once():
    read, calls = counting(dac_channel(13, 220.9))
    records = []
    trim.search(read, 220.9, report=records.append)
    assert len(calls) == len(set(calls)) <= 6
    assert len(records) == len(calls)
    assert all(trim.RECORD.match(line) for line in records)


def test_search_picks_nearer_neighbour():
    codes = {word: 250 - 3 * word for word in range(32)}
    # Word 16 reads 202 and word 17 reads 199
    assert trim.search(codes.__getitem__, 200).word == 17
    assert trim.search(codes.__getitem__, 201).word == 16


def test_search_tie_goes_to_smaller_word():
    codes = {word: 250 - 2 * word for word in range(32)}
    assert trim.search(codes.__getitem__, 217).word == 16


def test_reversed_channel_fails():
    with pytest.raises(trim.TrimError, match="ramp current must grow"):
        trim.search(lambda word: 170 + 2 * word, 200)


def test_target_above_range_fails():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.search(lambda word: 150 - word, 200)


def test_target_below_range_fails():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.search(lambda word: 250 - word, 200)


def test_target_just_past_top_word_is_kept():
    # Word 31 reads 200.6 away from 200.1, less than half of the 2-code step
    assert trim.search(lambda word: 262 - 2 * word, 199.6).word == 31


@pytest.mark.parametrize("code", [256, -1, 200.0, None, True])
def test_unreadable_code_fails(code):
    with pytest.raises(trim.TrimError, match="not a code"):
        trim.search(lambda word: code, 200)


# Target from the test charge

def test_target_scales_with_test_charge():
    assert trim.target_code(235e-15) == pytest.approx(200)
    assert trim.target_code(1.11 * 235e-15) == pytest.approx(222, abs=0.01)
    assert trim.target_code(0.89 * 235e-15) == pytest.approx(178, abs=0.01)


@pytest.mark.parametrize("charge", [235.0, 2.35e-16, float("nan"), -235e-15])
def test_unlikely_test_charge_fails(charge):
    with pytest.raises(trim.TrimError):
        trim.target_code(charge)


# Code records

def read_case(name):
    return trim.read_log((CASES / name).read_text(), name)


def test_read_log():
    entry = read_case("trim_tt.log")
    assert (entry["corner"], entry["process"]) == ("tt", "tt")
    assert (entry["trim"].word, entry["trim"].code, entry["trim"].target) == (18, 201, 200.77)
    assert entry["test_charge_fc"] == pytest.approx(235.9)
    assert len(entry["trim"].reads) == 5


@pytest.mark.parametrize("name, message", [
    ("trim_truncated.log", "missing figures"),
    ("trim_cut_record.log", "garbled search record"),
    ("trim_garbled.log", "garbled search record"),
    ("trim_garbled_figure.log", "garbled or repeated figure"),
    ("trim_not_closest.log", "reads closer"),
    ("trim_wrong_conditions.log", "not 27 C and 1.8 V"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(trim.TrimError, match=message):
        read_case(name)


def test_empty_log_fails():
    with pytest.raises(trim.TrimError, match="no conditions"):
        trim.read_log("", "empty")


# Word table

def entry(process, residual, word=16):
    target = 200.0
    code = target + residual
    return {"corner": process, "process": process, "test_charge_fc": 235.0,
            "trim": trim.Trim(word, code, target, {word: code})}


@pytest.mark.parametrize("order", itertools.permutations([0.25, -1.5, 1.0]))
def test_worst_residual_in_every_order(order):
    entries = [entry(process, residual) for process, residual in zip(trim.PROCESSES, order)]
    table = tomllib.loads(trim.table_text(entries))
    expected = trim.PROCESSES[order.index(-1.5)]
    assert table["worst"]["process"] == expected
    assert table["worst"]["residual_codes"] == pytest.approx(-1.5)


@pytest.mark.parametrize("first, second", [("tt", "ff"), ("ff", "tt")])
def test_worst_of_two_unequal(first, second):
    entries = [entry(first, 0.5), entry(second, -0.75), entry("ss", 0.0)]
    assert tomllib.loads(trim.table_text(entries))["worst"]["process"] == second


def run_folder(root, case, corner):
    log = root / corner / "spec" / "trim" / f"{corner}_temp_27.0_vdd_1.8" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text((CASES / case).read_text())
    return root / corner


def test_table_from_runs(tmp_path, monkeypatch):
    folders = [run_folder(tmp_path, f"trim_{corner}.log", corner) for corner in ("ff_hot", "tt", "ss_hot")]
    output = tmp_path / "trim_words.toml"
    assert trim.write_table(folders, output) == 0
    text = output.read_text()
    assert text.startswith("# Generated by mislope/trim.py")
    table = tomllib.loads(text)
    assert table["word"] == {"tt": 18, "ss": 13, "ff": 30}
    assert table["corner"] == {"tt": "tt", "ss": "ss_hot", "ff": "ff_hot"}
    assert table["residual_codes"] == pytest.approx({"tt": 0.23, "ss": -0.94, "ff": 0.09})
    assert table["worst"] == pytest.approx({"process": "ss", "residual_codes": -0.94})

    # The channel bench reads its word from the same table
    monkeypatch.delenv("SIGNOFF_TRIM_WORD", raising=False)
    monkeypatch.setattr(channel, "TRIM_TABLE", output)
    assert [channel.trim_word(process) for process in trim.PROCESSES] == [18, 13, 30]


def test_table_written_twice_is_identical(tmp_path):
    folders = [run_folder(tmp_path, f"trim_{corner}.log", corner) for corner in ("tt", "ss_hot", "ff_hot")]
    trim.write_table(folders, tmp_path / "first.toml")
    trim.write_table(list(reversed(folders)), tmp_path / "second.toml")
    assert (tmp_path / "first.toml").read_text() == (tmp_path / "second.toml").read_text()


def test_table_missing_process_fails(tmp_path):
    folders = [run_folder(tmp_path, f"trim_{corner}.log", corner) for corner in ("tt", "ss_hot")]
    with pytest.raises(trim.TrimError, match="no trim search for process ff"):
        trim.write_table(folders, tmp_path / "trim_words.toml")


def test_table_repeated_process_fails():
    with pytest.raises(trim.TrimError, match="repeated process"):
        trim.table_text([entry("tt", 0.1), entry("tt", 0.2), entry("ss", 0.1), entry("ff", 0.1)])


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="found 0"):
        trim.find_log(tmp_path)


def test_bad_log_stops_the_table(tmp_path):
    folders = [run_folder(tmp_path, "trim_tt.log", "tt"), run_folder(tmp_path, "trim_truncated.log", "ss_hot"),
               run_folder(tmp_path, "trim_ff_hot.log", "ff_hot")]
    output = tmp_path / "trim_words.toml"
    with pytest.raises(trim.TrimError, match="missing figures"):
        trim.write_table(folders, output)
    assert not output.exists()


# Bench on a stand-in model

def stand_in_model(test_charge, known_word):
    """A model module with the interface of mislope.model, on a synthetic ramp."""
    target = trim.target_code(test_charge)
    scale = (target - PEDESTAL) * (BASE_UNITS + known_word)
    model = types.ModuleType("mislope.model")
    model.Run = lambda header, netlist, workdir, vdd: (header, netlist, workdir, vdd)
    model.measure_front_end = lambda run: types.SimpleNamespace(test_charge=test_charge)
    model.measure_converter = lambda run, word: word
    model.Parameters = lambda front, converter: (front, converter)
    model.code = lambda parameters, charge: PEDESTAL + scale * charge / test_charge / (BASE_UNITS + parameters[1])
    model.read_code = lambda parameters, charge: round(model.code(parameters, charge))
    return model


def bench_environment(monkeypatch, tmp_path, temp="27.0", vdd="1.8"):
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_hot",
                        "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}.items():
        monkeypatch.setenv(name, value)


def test_bench_records_read_back(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setitem(sys.modules, "mislope.model", stand_in_model(259.6e-15, 11))
    assert trim.main([]) == 0
    entry = trim.read_log(capsys.readouterr().out, "bench")
    assert (entry["corner"], entry["process"]) == ("ss_hot", "ss")
    assert entry["trim"].word == 11
    assert entry["trim"].target == pytest.approx(220.94)
    assert entry["test_charge_fc"] == pytest.approx(259.6)


@pytest.mark.parametrize("temp, vdd", [("85.0", "1.8"), ("27.0", "1.62")])
def test_bench_away_from_trim_conditions_fails(monkeypatch, tmp_path, temp, vdd):
    bench_environment(monkeypatch, tmp_path, temp, vdd)
    monkeypatch.setitem(sys.modules, "mislope.model", stand_in_model(235e-15, 16))
    with pytest.raises(trim.TrimError, match="27 C and 1.8 V"):
        trim.main([])


def test_bench_without_model_fails(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setitem(sys.modules, "mislope.model", None)
    with pytest.raises(trim.TrimError, match="model.py, which is missing"):
        trim.main([])
