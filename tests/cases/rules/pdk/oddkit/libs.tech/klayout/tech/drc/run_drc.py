from pathlib import Path


def generate_klayout_switches(arguments):
    switches = {}

    # Locate JSON rule file paths
    script_dir = Path(__file__).resolve().parent
    pycell_rule_path = (
        script_dir / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    ).resolve()
    default_rule_path = (script_dir / "rule_decks/sg13g2_tech_default.json").resolve()
    switches["drc_json_default"] = default_rule_path

    for path in [pycell_rule_path, default_rule_path]:
        if path.is_file():
            switches["drc_json"] = path
            break
    else:
        raise FileNotFoundError("DRC JSON not found in user or fallback paths.")
    return switches


def deck_files(rule_deck_full_path):
    decks = {"main": rule_deck_full_path / "ihp-sg13g2.drc"}
    decks["sg13g2_maximal"] = rule_deck_full_path / "rule_decks" / "sg13g2_maximal.drc"
    return decks
