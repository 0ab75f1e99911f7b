"""Refused lookups and broken table files"""

import json
import os
import subprocess
import sys

import numpy as np
import pytest

from helpers import refused
from ngspice import ROOT
from padim import kit
from padim.kit import KitError
from padim.table import Table, TableError, TableSet, open_table

NFET_TABLE = "nfet_01v8_lvt_tt27_w5.npz"


def table_fields(folder):
    with np.load(folder / NFET_TABLE) as data:
        return {name: np.array(data[name]) for name in data.files}


# Lookups outside the grid

def test_length_below_grid(table_folder):
    table = open_table(table_folder, "nfet_01v8_lvt", "tt27", 5)
    refused(TableError, lambda: table.lookup("GM", L=0.1, VGS=0.5, VDS=0.6),
            "L = 0.1", "L from 0.15 to 8", "nfet_01v8_lvt", "tt27")


def test_pfet_length_below_grid(table_folder):
    table = open_table(table_folder, "pfet_01v8_lvt", "tt27", 5)
    refused(TableError, lambda: table.lookup("GM", L=0.3, VGS=-0.5, VDS=-0.6),
            "L = 0.3", "L from 0.35 to 8", "pfet_01v8_lvt")


def test_gate_voltage_beyond_grid(table_folder):
    table = open_table(table_folder, "nfet_01v8_lvt", "tt27", 5)
    refused(TableError, lambda: table.lookup("ID", L=1.0, VGS=1.3, VDS=0.6),
            "VGS = 1.3", "VGS from 0 to 1.2")


def test_pfet_gate_voltage_of_wrong_sign(table_folder):
    table = open_table(table_folder, "pfet_01v8_lvt", "tt27", 5)
    refused(TableError, lambda: table.lookup("ID", L=1.0, VGS=0.5, VDS=-0.6),
            "VGS = 0.5", "VGS from -1.2 to 0")


def test_gm_id_above_peak(table_folder):
    table = open_table(table_folder, "nfet_01v8_lvt", "tt27", 5)
    message = refused(TableError, lambda: table.lookup_vgs(GM_ID=40, L=1.0, VDS=0.6),
                      "gm/ID = 40", "above the gm/ID peak", "gm/ID from")
    peak = float(message.rsplit(" to ", 1)[1])
    assert 20 < peak < 40


# Tables that do not exist

def test_finger_width_without_table(table_folder):
    refused(KitError, lambda: open_table(table_folder, "nfet_01v8_lvt", "tt27", 3),
            "3 um", "1, 2, 5 um")
    refused(KitError, lambda: TableSet(table_folder, "nfet_01v8_lvt", 3), "3 um")


def test_finger_width_absent_from_folder(table_folder):
    refused(TableError, lambda: TableSet(table_folder, "nfet_01v8_lvt", 2),
            "2 um", str(table_folder), NFET_TABLE)


def test_unknown_corner(table_folder):
    refused(KitError, lambda: open_table(table_folder, "nfet_01v8_lvt", "tt300", 5),
            "'tt300'", "tt27", "ss-40", "fs125")
    tables = TableSet(table_folder, "nfet_01v8_lvt", 5, ["tt27", "ss-40"])
    refused(TableError, lambda: tables["ff125"], "'ff125'", "tt27, ss-40")


def test_missing_table_file(table_folder):
    refused(TableError, lambda: open_table(table_folder, "nfet_01v8_lvt", "tt125", 5),
            "nfet_01v8_lvt_tt125_w5.npz", "is missing", NFET_TABLE)


# Table files of the wrong kind

def test_pfet_file_opened_as_nfet(table_folder, tmp_path):
    pfet = table_folder / "pfet_01v8_lvt_tt27_w5.npz"
    refused(TableError, lambda: Table(pfet, "nfet_01v8_lvt"),
            "holds pfet_01v8_lvt", "not nfet_01v8_lvt")

    # Copy the pfet table under the nfet name
    (tmp_path / NFET_TABLE).write_bytes(pfet.read_bytes())
    refused(TableError, lambda: open_table(tmp_path, "nfet_01v8_lvt", "tt27", 5),
            NFET_TABLE, "holds pfet_01v8_lvt", "not nfet_01v8_lvt")


@pytest.mark.parametrize("held,asked", [("fs-40", "sf-40"), ("sf-40", "fs-40")])
def test_pfet_file_of_mirrored_corner_refused(table_folder, tmp_path, held, asked):
    """The pfet table of one skew corner, copied under the name of the other, is refused by every
    way of opening it"""
    source = table_folder / f"pfet_01v8_lvt_{held}_w5.npz"
    path = tmp_path / f"pfet_01v8_lvt_{asked}_w5.npz"
    path.write_bytes(source.read_bytes())
    words = (str(path), f"holds corner {held}", f"not {asked}")
    refused(TableError, lambda: open_table(tmp_path, "pfet_01v8_lvt", asked, 5), *words)
    refused(TableError, lambda: TableSet(tmp_path, "pfet_01v8_lvt", 5, [asked]), *words)
    refused(TableError, lambda: TableSet(tmp_path, "pfet_01v8_lvt", 5), *words)
    refused(TableError, lambda: Table(source, corner=asked), str(source), f"holds corner {held}",
            f"not {asked}")

    # Open the right file at its own corner
    assert open_table(table_folder, "pfet_01v8_lvt", held, 5).corner == held
    assert Table(source, "pfet_01v8_lvt", 5, held).corner == held
    assert list(TableSet(table_folder, "pfet_01v8_lvt", 5, [held, asked]).tables) == [held, asked]


@pytest.mark.parametrize("corner", ["tt125", "ss27", "TT27", 27, None])
def test_table_file_whose_header_names_another_corner(table_folder, tmp_path, corner):
    fields = table_fields(table_folder)
    header = json.loads(str(fields["header"]))
    header["corner"] = corner
    fields["header"] = np.array(json.dumps(header))
    path = tmp_path / NFET_TABLE
    np.savez(path, **fields)
    refused(TableError, lambda: open_table(tmp_path, "nfet_01v8_lvt", "tt27", 5),
            str(path), f"holds corner {corner}", "not tt27")

    # Write the header back with its own corner, which opens
    header["corner"] = "tt27"
    fields["header"] = np.array(json.dumps(header))
    np.savez(path, **fields)
    assert open_table(tmp_path, "nfet_01v8_lvt", "tt27", 5).corner == "tt27"


def test_garbled_table_file(tmp_path):
    path = tmp_path / NFET_TABLE
    path.write_bytes(np.random.default_rng(20).bytes(8192))
    refused(TableError, lambda: open_table(tmp_path, "nfet_01v8_lvt", "tt27", 5),
            str(path), "not an npz archive")


def test_truncated_table_file(table_folder, tmp_path):
    data = (table_folder / NFET_TABLE).read_bytes()
    path = tmp_path / NFET_TABLE
    path.write_bytes(data[:len(data) // 2])
    refused(TableError, lambda: Table(path), str(path), "not an npz archive")


def test_table_file_with_field_missing(table_folder, tmp_path):
    fields = table_fields(table_folder)
    path = tmp_path / NFET_TABLE
    np.savez(path, **{name: value for name, value in fields.items() if name != "GDS"})
    refused(TableError, lambda: Table(path), str(path), "has no GDS", "ID, GM, GMB")


def test_table_file_with_noise_missing(table_folder, tmp_path):
    fields = table_fields(table_folder)
    path = tmp_path / NFET_TABLE
    np.savez(path, **{name: value for name, value in fields.items() if name != "SFL"})
    refused(TableError, lambda: Table(path), "has no SFL", "STH")


def test_table_file_with_field_of_wrong_shape(table_folder, tmp_path):
    fields = table_fields(table_folder)
    fields["GM"] = fields["GM"][:, :-1]
    path = tmp_path / NFET_TABLE
    np.savez(path, **fields)
    refused(TableError, lambda: Table(path), "GM of shape", str(fields["ID"].shape))


def test_table_file_with_header_field_missing(table_folder, tmp_path):
    fields = table_fields(table_folder)
    header = json.loads(str(fields["header"]))
    del header["device"]
    fields["header"] = np.array(json.dumps(header))
    path = tmp_path / NFET_TABLE
    np.savez(path, **fields)
    refused(TableError, lambda: Table(path), "no device in its header", "corner", "finger_w")


def test_table_file_without_header(table_folder, tmp_path):
    fields = table_fields(table_folder)
    path = tmp_path / NFET_TABLE
    np.savez(path, **{name: value for name, value in fields.items() if name != "header"})
    refused(TableError, lambda: Table(path), "has no header", "ID, GM")


# A kit that is not on this machine

def test_kit_not_on_machine():
    refused(KitError, lambda: kit.kit_path("nokit"), "'nokit'", "sky130A", str(kit.pdk_root()))


def test_tables_command_refuses_kit(tmp_path):
    command = [sys.executable, "-m", "padim.cli", "tables", "--kit", "nokit",
               "--devices", "nfet_01v8_lvt", "--corners", "tt27", "--widths", "5",
               "--out", str(tmp_path / "out"), "--work", str(tmp_path / "runs")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT,
                            env={**os.environ, "MPLCONFIGDIR": str(tmp_path / "mpl")})
    print(f"  padim tables --kit nokit: exit {result.returncode}; {result.stderr.strip()}")
    assert result.returncode != 0
    assert "nokit" in result.stderr and "sky130A" in result.stderr
    assert not (tmp_path / "out").exists()
