"""The setting of a bench run on an ideal array in tests/cases/."""


def environment(folder, netlist):
    """The variables that signoff gives a command bench, for a run at tt on `netlist`. The
    runs go in folder/runs."""
    header = folder / "header.spice"
    header.write_text(".option gmin=1e-15\n")
    return {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder / "runs"),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "3.3",
    }
