import importlib.util
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"

# blocks that only the instance files place, and the macro's own subcircuits
PLACED_ALONE = {"lna_core", "lna_core_wired", "lna_core_routes", "tfd_transformer", "tank_inductor",
                "gain_switch", "gain_switch_wired", "gain_switch_routes", "gain_switch_inductors", "lna_macro_routes"}
WHOLE = {"lna", "lna_wired"}

# include files by name, each marked wired or not
DEFINITIONS = {"lna.spice": False, "lna_wired.spice": True}
INSTANCE_FILES = {"lna_top.spice": False, "lna_top_wired.spice": True,
                  "lna_top_loop.spice": False, "lna_top_loop_wired.spice": True}
GENERATED = {"wired.spice": True, "netlist.spice": False}
# written by benches/command_bench.sh to include one generated file or the other
SWAPPED = {"circuit.spice"}
# the drawn leaves and their schematic-only wrappers with estimated wire loads
WIRED = {"lna_core": "lna_core_wired", "gain_switch": "gain_switch_wired"}

SUFFIXES = (".spice", ".sp", ".cir")
INLINE_COMMENT = re.compile(r"(\s;|\s\$\s).*$")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


k_sweep = load("k_sweep")
crossings = load("crossings")
compression_extracted = load("compression_extracted")


# reading netlist text

def is_deck(text):
    return any(line.strip().lower() == ".end" for line in text.splitlines())


def statements(text):
    """Statements with continuations joined, outside .control blocks, without comments or a deck's title."""
    lines = text.splitlines()
    if is_deck(text):
        lines = lines[1:]
    joined = []
    for line in lines:
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert joined, "a continuation line with nothing to continue"
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    kept, control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            kept.append(line)
    assert not control, "a .control block without .endc"
    return kept


def subcircuit(statement):
    """The subcircuit an instance line places: its last word before any name=value parameters."""
    words = [word for word in re.sub(r"\s*=\s*", "=", statement).split()[1:] if word.lower() != "params:"]
    while words and "=" in words[-1]:
        words.pop()
    assert words, f"instance line without a subcircuit: {statement!r}"
    return words[-1].lower()


def instances(text):
    return [statement for statement in statements(text) if statement[0] in "xX"]


def places_macro(text):
    """A bench of the drawn macro's own configuration, which places lna_macro with the lumped parts on its pins."""
    return any(subcircuit(line) == "lna_macro" for line in instances(text))


def macro_deck_faults(text):
    """Why a deck of the macro's own does not place the drawn macro once, with no leaf beside it."""
    placed = [subcircuit(line) for line in instances(text)]
    faults = []
    if placed.count("lna_macro") != 1:
        faults.append(f"places lna_macro {placed.count('lna_macro')} times, expected once")
    lumped = {"tfd_transformer", "tank_inductor", "gain_switch_inductors"}
    leaves = sorted(set(placed) & ((PLACED_ALONE - lumped) | WHOLE))
    if leaves:
        faults.append(f"places {leaves} beside the macro")
    composed = sorted(set(top_level_includes(text)) & (set(DEFINITIONS) | set(INSTANCE_FILES)))
    if composed:
        faults.append(f"includes {composed}, which compose the top level from the leaves")
    return faults


def placed_alone(text):
    """Instance lines that place a block of the top level, or the whole macro, by itself."""
    return [line for line in instances(text) if subcircuit(line) in PLACED_ALONE | WHOLE]


def include_name(statement):
    return Path(statement.split(None, 1)[1].strip().strip("\"'")).name


def top_level_includes(text):
    names, depth = [], 0
    for statement in statements(text):
        word = statement.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word in (".include", ".inc") and depth == 0:
            names.append(include_name(statement))
    return names


def composition_faults(text):
    """Why a deck does not take the macro from its definitions and one instance file at its top level."""
    names = top_level_includes(text)
    definitions = [name for name in names if name in DEFINITIONS]
    files = [name for name in names if name in INSTANCE_FILES]
    generated = [name for name in names if name in GENERATED or name in SWAPPED]
    if generated:
        if len(generated) != 1 or definitions or files:
            return [f"includes {generated + definitions + files}, expected one generated file alone"]
        return []
    if len(definitions) != 1 or len(files) != 1:
        return [f"includes definitions {definitions} and instance files {files}, expected one of each"]
    if DEFINITIONS[definitions[0]] != INSTANCE_FILES[files[0]]:
        return [f"{definitions[0]} with {files[0]}, one wired and one not"]
    return []


def definition_faults(text, name, instance_file):
    """Why a definitions file does not include its instance file, and nothing else, inside its subcircuit."""
    body, inside, outside = None, False, []
    for statement in statements(text):
        words = statement.split()
        word = words[0].lower()
        if word == ".subckt" and words[1].lower() == name:
            body, inside = [], True
        elif word == ".ends" and inside:
            inside = False
        elif inside:
            body.append(statement)
        elif word[0] == "x":
            outside.append(statement)
    if body is None:
        return [f"no .subckt {name}"]
    faults = [f"places {line!r} outside .subckt {name}" for line in outside]
    if [include_name(line) if line.lower().startswith(".include") else line for line in body] != [instance_file]:
        faults.append(f".subckt {name} holds {body}, expected .include {instance_file} alone")
    return faults


def instance_words(text):
    return [line.split() for line in instances(text)]


def variant(words, wired, split):
    """The instance lines of cells/lna_top.spice with the drawn leaves wired or not and, for the loop, fb split."""
    sides = {"lna_core_routes": "fb_drive", "tfd_transformer": "fb_secondary"}
    lines = []
    for line in words:
        name = subcircuit(" ".join(line))
        if wired and name in WIRED:
            line = line[:-1] + [WIRED[name]]
        if split and name in sides:
            line = [sides[name] if word == "fb" else word for word in line]
        lines.append(line)
    return lines


def agreement_faults(plain, other, wired, split):
    expected = variant(instance_words(plain), wired, split)
    found = instance_words(other)
    if len(found) != len(expected):
        return [f"{len(found)} instance lines, expected {len(expected)}"]
    return [f"expected {' '.join(a)!r}, found {' '.join(b)!r}" for a, b in zip(expected, found) if a != b]


def defined(path, supplied=()):
    """Subcircuits that a file defines, itself or through its includes; supplied paths are skipped."""
    names, pending, seen = set(), [Path(path)], set()
    while pending:
        current = pending.pop()
        if current in seen or current.name in supplied:
            continue
        seen.add(current)
        assert current.is_file(), f"{current} is included but missing"
        for statement in statements(current.read_text()):
            words = statement.split()
            word = words[0].lower()
            if word == ".subckt":
                names.add(words[1].lower())
            elif word in (".include", ".inc"):
                target = words[1].strip("\"'").replace("$ROOT", str(ROOT))
                pending.append(Path(target) if Path(target).is_absolute() else current.parent / target)
    return names


def undefined(instance_text, definitions, supplied=()):
    """Subcircuits that instance lines place and that the definitions do not define."""
    placed = {subcircuit(line) for line in instances(instance_text)}
    return placed - defined(definitions, supplied)


# files and script output

def source_files():
    files = sorted(path for folder in ("benches", "runs") for path in (ROOT / folder).rglob("*")
                   if path.is_file() and path.suffix in SUFFIXES)
    return {str(path.relative_to(ROOT)): path.read_text() for path in files}


SOURCES = source_files()

# decks of the gain switch's own configuration, which place the drawn switch alone between ports
SWITCH_DECKS = {bench["deck"] for bench in tomllib.loads((ROOT / "signoff" / "gain_switch.toml").read_text())["bench"]
                if "deck" in bench}


def test_the_sources_are_found():
    for name in ("benches/sp.spice", "benches/loop.spice", "benches/noise_shares.spice", "benches/supplies.spice",
                 "benches/compression.spice", "runs/two_tone.spice", "runs/emitter_impedance.spice",
                 "runs/curves_noise.spice", "runs/curves_noise_low.spice"):
        assert name in SOURCES


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Deck text that the scripts of runs/ write, had without simulating."""
    texts = {}
    folder = tmp_path_factory.mktemp("k_sweep")
    source = k_sweep.snapshot(folder / "source")
    for name, k, scale in (("k0.4", 0.4, None), ("k0.9", 0.9, 1.5)):
        k_sweep.write_run_files(folder / name, source, 0.6e-9, 0.8, k, scale)
        for path in sorted((folder / name).glob("*.spice")):
            texts[f"k_sweep {name}/{path.name}"] = path.read_text()

    work = tmp_path_factory.mktemp("crossings")
    patch = pytest.MonkeyPatch()
    patch.setattr(crossings, "WORK", work)
    patch.setattr(crossings, "CONFIG", work / "crossings.toml")
    try:
        crossings.write_config(list(crossings.BENCHES))
    finally:
        patch.undo()
    for path in sorted(work.glob("*.spice")):
        texts[f"crossings {path.name}"] = path.read_text()

    deck = compression_extracted.extracted_deck(SOURCES["benches/compression.spice"])
    texts["compression_extracted compression.spice"] = deck
    return texts


@pytest.fixture(scope="module")
def command_includes(tmp_path_factory):
    """wired.spice and netlist.spice as benches/command_bench.sh writes them for the command benches."""
    folder = tmp_path_factory.mktemp("command_bench")
    (folder / "header.spice").write_text("* corner header\n")
    (folder / "extracted.spice").write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in WIRED))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "extracted.spice"))
    result = subprocess.run(["bash", "-c", f'root="{ROOT}"; bench=decks; source "$root/benches/command_bench.sh"; '
                             "write_includes"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: (folder / name).read_text() for name in GENERATED}


def test_the_scripts_write_every_deck(written):
    assert {"k_sweep k0.4/sp.spice", "k_sweep k0.4/noise.spice", "k_sweep k0.4/loop.spice",
            "k_sweep k0.4/lna_wired.spice", "k_sweep k0.9/loop.spice"} <= set(written)
    assert {f"crossings {Path(deck).name}" for deck, _ in crossings.BENCHES.values() if deck} <= set(written)


# placement

@pytest.mark.parametrize("name", sorted(name for name, text in SOURCES.items()
                                         if not places_macro(text) and name not in SWITCH_DECKS))
def test_no_source_places_a_block_alone(name):
    assert placed_alone(SOURCES[name]) == []


def test_no_written_deck_places_a_block_alone(written):
    assert {name: placed_alone(text) for name, text in written.items() if placed_alone(text)} == {}


@pytest.mark.parametrize("name", sorted(name for name, text in SOURCES.items()
                                         if is_deck(text) and not places_macro(text) and name not in SWITCH_DECKS))
def test_every_deck_composes_the_top_level(name):
    assert composition_faults(SOURCES[name]) == []


@pytest.mark.parametrize("name", sorted(SWITCH_DECKS))
def test_a_switch_deck_places_the_switch_once_with_its_routes_and_inductors(name):
    placed = [subcircuit(line) for line in instances(SOURCES[name])]
    assert placed.count("gain_switch") == 1
    assert sorted(set(placed) & (PLACED_ALONE | WHOLE)) == ["gain_switch", "gain_switch_inductors", "gain_switch_routes"]
    assert not set(top_level_includes(SOURCES[name])) & (set(DEFINITIONS) | set(INSTANCE_FILES))


def test_the_switch_decks_are_found():
    assert "benches/switch_sp.spice" in SWITCH_DECKS


@pytest.mark.parametrize("name", sorted(name for name, text in SOURCES.items() if places_macro(text)))
def test_a_macro_deck_places_the_macro_once_and_no_leaf(name):
    assert macro_deck_faults(SOURCES[name]) == []


@pytest.mark.parametrize("text, fault", [
    ("title\nxmacro a b lna_macro\nxcore a b c lna_core\n.end\n", "lna_core"),
    ("title\nxmacro a b lna_macro\nxagain a b lna_macro\n.end\n", "2 times"),
    ("title\n.include lna_top.spice\nxmacro a b lna_macro\n.end\n", "lna_top.spice"),
])
def test_a_macro_deck_with_a_leaf_or_the_composed_top_level_is_refused(text, fault):
    faults = macro_deck_faults(text)
    assert len(faults) == 1 and fault in faults[0]


def test_every_written_deck_composes_the_top_level(written):
    decks = {name: text for name, text in written.items() if is_deck(text)}
    assert len(decks) >= 10
    assert {name: composition_faults(text) for name, text in decks.items() if composition_faults(text)} == {}


def test_the_command_benches_include_one_instance_file(command_includes):
    for name, wired in GENERATED.items():
        text = command_includes[name]
        assert placed_alone(text) == []
        files = [include for include in top_level_includes(text) if include in INSTANCE_FILES]
        assert files == ["lna_top_wired.spice" if wired else "lna_top.spice"], name
        assert top_level_includes(text)[-1] == files[0]
    assert "lna_core_wired.spice" in top_level_includes(command_includes["wired.spice"])
    assert "extracted.spice" in top_level_includes(command_includes["netlist.spice"])


# instance files and definitions

@pytest.mark.parametrize("definitions, instance_file", [
    ("lna.spice", "lna_top.spice"), ("lna.spice", "lna_top_loop.spice"),
    ("lna_wired.spice", "lna_top_wired.spice"), ("lna_wired.spice", "lna_top_loop_wired.spice"),
])
def test_the_definitions_define_every_placed_block(definitions, instance_file):
    assert undefined(cell(instance_file), CELLS / definitions) == set()


def test_a_definitions_file_without_the_switch_routes_is_refused(tmp_path):
    text = cell("lna.spice").replace(".include gain_switch_routes.spice\n", "")
    (tmp_path / "lna.spice").write_text(text.replace(".include ", f".include {CELLS}/"))
    assert undefined(cell("lna_top.spice"), tmp_path / "lna.spice") == {"gain_switch_routes"}


def test_the_command_benches_define_every_placed_block(command_includes, tmp_path):
    for name, instance_file in (("wired.spice", "lna_top_wired.spice"), ("netlist.spice", "lna_top.spice")):
        (tmp_path / name).write_text(command_includes[name])
        # the configured netlist (extracted.spice here) supplies the drawn leaves
        missing = undefined(cell(instance_file), tmp_path / name, supplied={"extracted.spice", instance_file})
        assert missing == (set() if name == "wired.spice" else set(WIRED)), name
        if name == "netlist.spice":
            assert defined(tmp_path / name, supplied={"extracted.spice"}) & set(WIRED) == set()


def cell(name):
    return (CELLS / name).read_text()


def test_the_plain_instance_file_places_each_block_once():
    placed = [subcircuit(line) for line in placed_alone(cell("lna_top.spice"))]
    for name in ("lna_core", "lna_core_routes", "tfd_transformer", "tank_inductor", "gain_switch",
                 "gain_switch_routes", "gain_switch_inductors", "lna_macro_routes"):
        assert placed.count(name) == 1, name
    # the loop variant splits fb between these two alone
    on_fb = [subcircuit(" ".join(line)) for line in instance_words(cell("lna_top.spice")) if "fb" in line[1:-1]]
    assert sorted(on_fb) == ["lna_core_routes", "tfd_transformer"]


@pytest.mark.parametrize("name, wired, split", [
    ("lna_top_wired.spice", True, False),
    ("lna_top_loop.spice", False, True),
    ("lna_top_loop_wired.spice", True, True),
])
def test_the_instance_files_agree(name, wired, split):
    assert agreement_faults(cell("lna_top.spice"), cell(name), wired, split) == []


@pytest.mark.parametrize("name, subckt, instance_file", [
    ("lna.spice", "lna", "lna_top.spice"),
    ("lna_wired.spice", "lna_wired", "lna_top_wired.spice"),
])
def test_the_definitions_include_their_instance_file(name, subckt, instance_file):
    assert definition_faults(cell(name), subckt, instance_file) == []


def test_the_k_sweep_copy_includes_the_wired_instance_file(written):
    assert definition_faults(written["k_sweep k0.4/lna_wired.spice"], "lna_wired", "lna_top_wired.spice") == []


# the checks refuse what they guard

def case(name):
    return (CASES / name).read_text()


def test_a_transformer_placed_alone_is_refused():
    lines = placed_alone(case("decks_transformer_alone.spice"))
    assert lines == ["xextra emit fb 0 tfd_transformer lprimary=0.7n turns=0.8"]


@pytest.mark.parametrize("line", [
    "xdut rf_in rf_out vcc 0 iref en lna",
    "XDUT rf_in rf_out vcc 0 iref en LNA_WIRED",
    "xcore rf_in rf_out vcc 0 iref en emit fb tank vsw lna_core_wired",
    "xr a b c d e f g h i j k l lna_core_routes",
    "xl tank vsw tank_inductor ltank = 2n",
    "xt emit fb 0 tfd_transformer params: lprimary=1n",
])
def test_each_block_placed_alone_is_refused(line):
    assert placed_alone(f"title\n{line}\n.end\n") == [line]


def test_the_whole_macro_placed_is_refused():
    text = case("decks_lna_placed.spice")
    assert placed_alone(text) == ["xdut rf_in rf_out vcc 0 iref en lna"]
    assert composition_faults(text) != []


def test_a_deck_without_its_instance_file_is_refused():
    assert composition_faults(case("decks_no_instance_file.spice")) != []


def test_a_deck_mixing_wired_and_plain_is_refused():
    text = case("decks_composed.spice").replace("lna_top_wired.spice", "lna_top.spice")
    assert composition_faults(text) == ["lna_wired.spice with lna_top.spice, one wired and one not"]


def test_an_instance_file_inside_a_subcircuit_is_refused():
    text = case("decks_composed.spice").replace(".include $ROOT/cells/lna_top_wired.spice\n", "")
    text = text.replace("rload a b 50\n", "rload a b 50\n.include $ROOT/cells/lna_top_wired.spice\n")
    assert composition_faults(text) != []


def test_a_composed_deck_passes():
    text = case("decks_composed.spice")
    assert placed_alone(text) == []
    assert composition_faults(text) == []
    assert [subcircuit(line) for line in instances(text)] == ["lna_core_load"]


def test_a_loop_split_on_the_wrong_sides_is_refused():
    faults = agreement_faults(cell("lna_top.spice"), case("decks_top_loop_swapped.spice"), False, True)
    assert len(faults) == 2


def test_a_loop_file_without_the_split_is_refused():
    assert agreement_faults(cell("lna_top.spice"), cell("lna_top.spice"), False, True) != []


def test_a_wired_file_on_the_plain_core_is_refused():
    faults = agreement_faults(cell("lna_top.spice"), case("decks_top_wired_plain_core.spice"), True, False)
    assert len(faults) == 1 and "lna_core_wired" in faults[0]


def test_a_wired_file_on_the_plain_switch_is_refused():
    text = cell("lna_top_wired.spice").replace(" gain_switch_wired\n", " gain_switch\n")
    faults = agreement_faults(cell("lna_top.spice"), text, True, False)
    assert len(faults) == 1 and "gain_switch_wired" in faults[0]


def test_a_definitions_file_with_pasted_lines_is_refused():
    faults = definition_faults(case("decks_lna_pasted.spice"), "lna", "lna_top.spice")
    assert len(faults) == 1 and "expected .include lna_top.spice alone" in faults[0]


def test_a_definitions_file_without_its_subcircuit_is_refused():
    assert definition_faults(cell("lna.spice"), "lna_wired", "lna_top_wired.spice") == ["no .subckt lna_wired"]


# rewrites of the scripts refuse decks off the composed top level

@pytest.mark.parametrize("old, new, text", [
    (".include $ROOT/cells/lna.spice\n", "", "lna.spice found 0 times"),
    (".include $ROOT/cells/lna_top.spice\n", "", "0 includes of"),
    (".include $ROOT/cells/lna_top.spice\n", ".include $ROOT/cells/lna_top.spice\n" * 2, "2 includes of"),
    (".include $ROOT/cells/lna_top.spice\n",
     ".include $ROOT/cells/lna_top.spice\n.include $ROOT/cells/lna_top_loop.spice\n", "2 includes of"),
])
def test_the_crossings_rewrite_refuses_a_deck_off_the_top_level(old, new, text):
    deck = SOURCES["benches/sp.spice"]
    assert old in deck
    with pytest.raises(crossings.CrossingError, match=re.escape(text)):
        crossings.wired(deck.replace(old, new), "benches/sp.spice")


def test_the_crossings_rewrite_swaps_both_includes():
    deck = crossings.wired(SOURCES["benches/loop.spice"], "benches/loop.spice")
    assert top_level_includes(deck) == ["lna_wired.spice", "supplies.spice", "lna_top_loop_wired.spice"]


@pytest.mark.parametrize("old, new", [
    (".include wired.spice\n", ""),
    (".include corner.spice\n", ""),
    (".include wired.spice\n", ".include wired.spice\nxcore a b c d e f g h i j lna_core_wired\n"),
])
def test_the_extracted_compression_rewrite_refuses_another_deck(old, new):
    deck = SOURCES["benches/compression.spice"]
    assert old in deck
    with pytest.raises(SystemExit):
        compression_extracted.extracted_deck(deck.replace(old, new))


# a shunt on every node hides a net that floats with en low, so no deck may set one

RSHUNT = re.compile(r"^\s*\.?options?\b.*\brshunt\s*=", re.IGNORECASE | re.MULTILINE)


def sets_rshunt(text):
    return bool(RSHUNT.search(text))


@pytest.mark.parametrize("name", sorted(SOURCES))
def test_no_source_sets_rshunt(name):
    assert not sets_rshunt(SOURCES[name])


def test_no_written_deck_sets_rshunt(written):
    assert [name for name, text in written.items() if sets_rshunt(text)] == []


@pytest.mark.parametrize("line", ["option rshunt=1e12", ".options reltol=1e-4 rshunt = 1e12", "  OPTION RSHUNT=1T"])
def test_a_deck_setting_rshunt_is_refused(line):
    assert sets_rshunt(f"title\n.control\n{line}\n.endc\n.end\n")


def test_the_input_shunt_resistor_is_not_an_option():
    assert not sets_rshunt("xrshunt rf_in gnd gnd rppd w=0.5u l=3.7u\nlet share_rshunt = 1\n")
