"""Helpers shared by the tests of the command testbenches."""

import os


def stand_in_ngspice(tmp_path, script):
    """A deck, and the environment in which `ngspice` runs the given shell script."""
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script + "\n")
    ngspice.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("stand-in deck\nX1 a 0 cell\n.end\n")
    environment = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist)}
    return deck, environment
