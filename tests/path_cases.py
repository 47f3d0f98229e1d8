# ------------------------------------------------------------------
# path_cases.py : netlists and STA paths of the path tests
# ------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path

from utcorr.path.design import read_design
from utcorr.path.timing import PathPoint, SetupPath

ROOT     = Path(__file__).resolve().parent.parent
PIPELINE = ROOT / "tests" / "cases" / "path" / "pipeline3_mapped.json"
DESIGN   = ROOT / "designs" / "pipeline3.toml"

FLOP     = "DFFHQNx2_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
NAND     = "NAND2xp5_ASAP7_75t_R"
NOR      = "NOR2xp33_ASAP7_75t_R"
XOR      = "XOR2xp5_ASAP7_75t_R"


def design(**changes):
    return dataclasses.replace(read_design(DESIGN), **changes)


def points(rows):
    return tuple(PathPoint(pin, edge, 0.0, 20.0) for pin, edge in rows)


def setup_path(launch, capture, rows, arrival=100.0):
    return SetupPath(launch, capture, "rise", "rise", points(rows), arrival, 990.0,
                     890.0 - arrival, 10.0)


# OpenSTA's worst setup paths of the development netlist into R2 and R3
INTO_R2 = setup_path("R1", "R2", [
    ("R1/QN", "fall"), ("_09_/A", "fall"), ("_09_/Y", "rise"), ("_10_/B", "rise"),
    ("_10_/Y", "fall"), ("u_parity/A", "fall"), ("u_parity/Y", "fall"), ("_08_/A", "fall"),
    ("_08_/Y", "rise"), ("R2/D", "rise")], 119.018)
INTO_R3 = setup_path("R2", "R3", [
    ("R2/QN", "fall"), ("_06_/A", "fall"), ("_06_/Y", "rise"), ("_07_/B", "rise"),
    ("_07_/Y", "fall"), ("R3/D", "fall")], 80.316)


def write_netlist(folder, top, ports, cells, name="netlist.json"):
    """A Yosys write_json netlist: ports as name -> (direction, bit), cells as
    (name, type, {pin: bit})."""
    module = {
        "attributes": {},
        "ports": {port: {"direction": direction, "bits": [bit]}
                  for port, (direction, bit) in ports.items()},
        "cells": {cell: {"hide_name": 0, "type": kind, "parameters": {}, "attributes": {},
                         "connections": {pin: [bit] for pin, bit in pins.items()}}
                  for cell, kind, pins in cells},
        "netnames": {port: {"hide_name": 0, "bits": [bit], "attributes": {}}
                     for port, (_, bit) in ports.items()},
    }
    path = Path(folder) / name
    path.write_text(json.dumps({"creator": "test", "modules": {top: module}}))
    return path


def pipeline_json():
    return json.loads(PIPELINE.read_text())
