from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
NETLIST = ROOT / "netlist"
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
