# ============================================================================
# test_prepare.py  Prepared model cards against the kit's subcircuits
# ============================================================================

import shutil
from pathlib import Path

import pytest

from vaultflop.characterize import ngspice
from vaultflop.characterize.corners import kit_root, read_corners
from vaultflop.strike import prepare
from vaultflop.strike.prepare import PrepareError

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases"
LIMITS      = ROOT / "signoff" / "vaultflop.limits.toml"
TWO_DEVICES = CASES / "prepare_two_devices.spice"
AREAS       = CASES / "prepare_areas.spice"
DC_DEVICES  = CASES / "prepare_dc_devices.spice"
TT          = "tt_3p30V_27C"
SS          = "ss_3p00V_125C"
TOLERANCE   = 1e-3       # of the kit's drain current


@pytest.fixture(scope="module")
def kit():
    return prepare.read_kit()


def card_blocks(text):
    """Card name to its (parameter, value text) pairs."""
    blocks, name = {}, None
    for line in text.splitlines():
        if line.startswith(".model"):
            name = line.split()[1]
            blocks[name] = {}
        elif line.startswith("+ ") and name is not None:
            key, _, value = line[2:].partition("=")
            blocks[name][key] = value
        else:
            name = None
    return blocks


def devices(text, kit):
    """Instance name to its card, the kit expressions of its device line and its own values."""
    wrappers, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt vf_"):
            current = words[1]
        elif line.startswith("N") and current:
            wrappers[current] = (words[5], dict(prepare.PAIR.findall(line)))
            current = None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and words[5] in wrappers:
            kind = "sg13_hv_nmos" if "_n" in words[5] else "sg13_hv_pmos"
            device = prepare.read_device([*words[:5], kind, *words[6:]], kit.subcircuits[kind], "test")
            card, expressions = wrappers[words[5]]
            found[words[0]] = (card, expressions, device.values)
    return found


def value(found, name, parameter):
    _, expressions, values = found[name]
    return prepare.evaluate(expressions[parameter], values, "test")


# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

def test_every_device_has_a_card_of_its_own(kit):
    prepared = prepare.prepare([TWO_DEVICES], kit)
    found, blocks = devices(prepared.text, kit), card_blocks(prepared.text)
    assert prepared.devices == 4 and len(blocks) == 4
    assert set(blocks) == {card for card, _, _ in found.values()}
    assert blocks[found["XMN1"][0]] == blocks[found["XMN2"][0]]


def test_card_after_layout_differs_in_the_terms_of_pre_layout(kit):
    prepared = prepare.prepare([TWO_DEVICES], kit)
    found, blocks = devices(prepared.text, kit), card_blocks(prepared.text)
    before, after = blocks[found["XMN1"][0]], blocks[found["XMN3"][0]]
    _, pairs = kit.cards["sg13g2_hv_nmos_psp"]
    terms = {key for key, value in pairs if "pre_layout" in value}
    assert {"lov", "dlq"} <= terms
    assert {key for key in before if before[key] != after[key]} == terms
    assert before["lov"] == dict(pairs)["lov"].replace("pre_layout", "(1.0)")
    assert after["lov"] == dict(pairs)["lov"].replace("pre_layout", "(0.0)")
    assert after["dlq"] == dict(pairs)["dlq"].replace("pre_layout", "(0.0)")


def test_card_holds_no_subcircuit_parameter(kit):
    prepared = prepare.prepare([TWO_DEVICES], kit)
    card = card_blocks(prepared.text)[devices(prepared.text, kit)["XMN3"][0]]
    assert card["cfrw"] == "'(0.0) * 1.2e-16/(1.0)'"
    assert card["rbulko"] == "'0.002 * (1.0)/(6e-07)'"


def test_device_line_is_the_kits_on_its_card(kit):
    text = prepare.prepare([TWO_DEVICES], kit).text
    card = devices(text, kit)["XMN1"][0]
    element, = [line for line in text.splitlines() if line.startswith("Nsg13_hv_nmos") and f" {card} " in line]
    kits = kit.subcircuits["sg13_hv_nmos"].branches[0].element.split()
    assert element.split() == [*kits[:5], card, *kits[6:]]


# ----------------------------------------------------------------------------
# Areas and perimeters
# ----------------------------------------------------------------------------

def test_extracted_areas_stay_on_the_instance(kit):
    found = devices(prepare.prepare([AREAS], kit).text, kit)
    given = {"ad": 0.51e-12, "pd": 2.51e-6, "as": 0.81e-12, "ps": 4.81e-6}
    assert {key: value(found, "XM1", key) for key in given} == pytest.approx(given, rel=1e-12)
    assert value(found, "XM1", "nf") == 1


def test_areas_of_one_finger_from_the_kit(kit):
    found = devices(prepare.prepare([AREAS], kit).text, kit)
    assert value(found, "XM2", "as") == pytest.approx(0.6e-6 * 0.34e-6, rel=1e-12)
    assert value(found, "XM2", "ad") == pytest.approx(0.6e-6 * 0.34e-6, rel=1e-12)
    assert value(found, "XM2", "ps") == pytest.approx(2 * (0.6e-6 + 0.34e-6), rel=1e-12)


def test_areas_of_two_fingers_from_the_kit(kit):
    found = devices(prepare.prepare([AREAS], kit).text, kit)
    # max(w/ng, wmin) * z2/2 * ng with w/ng = 1 um
    assert value(found, "XM3", "ad") == pytest.approx(1e-6 * 0.38e-6 / 2 * 2, rel=1e-12)
    assert value(found, "XM3", "as") == pytest.approx(1e-6 * 2 * 0.34e-6, rel=1e-12)
    assert value(found, "XM3", "pd") == pytest.approx((1e-6 + 0.38e-6) * 2, rel=1e-12)
    assert value(found, "XM3", "nf") == 2


# ----------------------------------------------------------------------------
# Garbled netlists and kits
# ----------------------------------------------------------------------------

def netlist(folder, line):
    path = folder / "cell.spice"
    path.write_text("* cell.spice\n"
                    ".subckt cell d g s b\n"
                    "XM1 d g s b sg13_hv_nmos w=1u l=0.45u\n"
                    f"{line}\n"
                    ".ends\n", encoding="utf-8")
    return path


@pytest.mark.parametrize("line, message", [
    ("XM2 d g s b sg13_hv_nmos w=1u l=0.45u foo=1", "foo"),
    ("XM2 d g s b sg13_lv_nmos w=1u l=0.45u", "sg13_lv_nmos"),
    ("XM2 d g s sg13_hv_nmos w=1u l=0.45u", "drain, gate, source, bulk"),
    ("XM2 d g s b sg13_hv_nmos w=abc l=0.45u", "'abc' is not a number"),
    ("XM2 d g s b sg13_hv_nmos w=0 l=0.45u", "w = 0"),
    ("M2 d g s b sg13_hv_nmos w=1u l=0.45u", "bare MOSFET"),
    (".param w=1u", ".param"),
])
def test_garbled_instance_names_file_and_line(tmp_path, kit, line, message):
    path = netlist(tmp_path, line)
    with pytest.raises(PrepareError) as error:
        prepare.prepare([path], kit)
    assert f"{path}:4:" in str(error.value)
    assert message in str(error.value)


def test_netlist_that_ends_inside_a_subcircuit_fails(tmp_path, kit):
    path = tmp_path / "open.spice"
    path.write_text(".subckt cell d g s b\nXM1 d g s b sg13_hv_nmos w=1u l=0.45u\n", encoding="utf-8")
    with pytest.raises(PrepareError, match="ends inside a .subckt"):
        prepare.prepare([path], kit)


def test_missing_netlist_fails(tmp_path, kit):
    with pytest.raises(PrepareError, match=f"{tmp_path / 'none.spice'}: no such netlist"):
        prepare.prepare([tmp_path / "none.spice"], kit)


def test_kit_without_models_names_the_file(tmp_path):
    with pytest.raises(PrepareError, match=f"{prepare.MODULES}: no such kit file"):
        prepare.read_kit(tmp_path)


def test_kit_without_cards_names_the_file(tmp_path):
    models = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
    (tmp_path / models).mkdir(parents=True)
    shutil.copy(Path(kit_root()) / models / prepare.MODULES, tmp_path / models)
    with pytest.raises(PrepareError, match=f"{prepare.CARDS}: no such kit file"):
        prepare.read_kit(tmp_path)


def test_pdk_root_without_models_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PrepareError, match=f"{tmp_path}.*{prepare.MODULES}: no such kit file"):
        prepare.read_kit()


def test_pdk_root_of_another_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PrepareError, match="ihp-sg13g2"):
        prepare.read_kit()


# ----------------------------------------------------------------------------
# Expressions and branches
# ----------------------------------------------------------------------------

def chosen(kit, parameters):
    subcircuit = kit.subcircuits["sg13_hv_nmos"]
    words = ["XM1", "d", "g", "s", "b", "sg13_hv_nmos", *parameters.split()]
    return prepare.branch(prepare.read_device(words, subcircuit, "here"), subcircuit)


@pytest.mark.parametrize("ng, odd", [(1, True), (2, False), (3, True)])
def test_odd_or_even_finger_branch(kit, ng, odd):
    condition = "floor(floor(ng/2+0.501)*2+0.001) != ng"
    assert prepare.evaluate(condition, {"ng": ng}, "here") == float(odd)
    drain = dict(chosen(kit, f"w=2u l=0.45u ng={ng}").params)["ad"]
    assert ("z2/2*ng" not in drain) == odd


@pytest.mark.parametrize("area, computed", [(0, True), (1e-51, True), (1e-50, True), (1e-49, False)])
def test_area_branch_at_its_limit(kit, area, computed):
    assert prepare.evaluate("as <= 1e-50", {"as": area}, "here") == float(computed)
    source = dict(chosen(kit, f"w=2u l=0.45u as={area:g}").params)["as"]
    assert (source == "'as'") != computed


def test_functions_and_operators():
    values = {"w": 2e-6, "ng": 2, "wmin": 0.15e-6}
    assert prepare.evaluate("max(w/ng,wmin)", values, "here") == pytest.approx(1e-6)
    assert prepare.evaluate("min(w/ng,wmin)", values, "here") == pytest.approx(0.15e-6)
    assert prepare.evaluate("-abs(1-ng)**2", values, "here") == -1.0


@pytest.mark.parametrize("text, values, message", [
    ("max(w/ng,wmin)", {"w": 1e-6, "ng": 1}, "reads wmin, which has no value"),
    ("max(w/ng,", {"w": 1e-6, "ng": 1}, "cannot read"),
    ("w/ng", {"w": 1e-6, "ng": 0}, "divides by zero"),
    ("ng ^ 2", {"ng": 1}, "does not evaluate"),
])
def test_expression_that_cannot_be_evaluated_fails(text, values, message):
    with pytest.raises(PrepareError, match=f"here: .*{message}"):
        prepare.evaluate(text, values, "here")


# ----------------------------------------------------------------------------
# Drain current through the prepared card
# ----------------------------------------------------------------------------
# An NMOS and a PMOS before and after layout, each at Vd = 1.5 V and
# Vg = 2.0 V from source and bulk (mirrored for the PMOS). Their drain
# currents came out the same before and after layout, so the gate-drain
# overlap capacitance, which reads lov, is compared as well.

DC = (("dc_nmos", 1, "sg13_hv_nmos"), ("dc_pmos", -1, "sg13_hv_pmos"),
      ("dc_nmos_post", 1, "sg13_hv_nmos"), ("dc_pmos_post", -1, "sg13_hv_pmos"))


def dc_deck(corner, netlist):
    lines = [f"* drain currents, {corner.name}", corner.header().rstrip("\n"), f".include {netlist}"]
    for index, (name, sign, _) in enumerate(DC):
        lines += [f"X{index} d{index} g{index} 0 0 {name}",
                  f"VD{index} d{index} 0 {1.5 * sign:g}",
                  f"VG{index} g{index} 0 {2.0 * sign:g}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index, (_, _, device) in enumerate(DC):
        lines += [f"let id{index} = -i(VD{index})", f"let cg{index} = @n.x{index}.xm1.n{device}[cgdol]",
                  f"print id{index}", f"print cg{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def figures(tmp_path_factory, kit):
    """Drain currents and overlap capacitances of each engine and corner."""
    corners = {corner.name: corner for corner in read_corners(LIMITS)}
    found = {}
    for name in (TT, SS):
        folder = tmp_path_factory.mktemp(name)
        prepare.write([DC_DEVICES], folder / "prepared" / "prepared.spice", kit)
        for engine, netlist in (("kit", DC_DEVICES), ("prepared", "prepared.spice")):
            log = ngspice.run(folder / engine, "dc.sp", dc_deck(corners[name], netlist))
            where = f"{engine} {name}"
            found[engine, name] = (ngspice.read_values(log, where, "id", len(DC)),
                                   ngspice.read_values(log, where, "cg", len(DC)))
    return found


@pytest.mark.parametrize("corner", [TT, SS])
def test_prepared_card_gives_the_kit_current(figures, corner):
    (reference, reference_overlap), (prepared, overlap) = figures["kit", corner], figures["prepared", corner]
    assert all(abs(current) > 1e-5 for current in reference)
    assert prepared == pytest.approx(reference, rel=TOLERANCE)
    assert overlap == pytest.approx(reference_overlap, rel=TOLERANCE)


def test_layout_lowers_the_overlap_of_the_prepared_card(figures):
    overlap = figures["prepared", TT][1]
    assert overlap[2] < overlap[0] * (1 - TOLERANCE)
    assert overlap[3] < overlap[1] * (1 - TOLERANCE)


def test_prepared_card_at_another_corner_differs(figures):
    typical, slow = figures["kit", TT][0], figures["prepared", SS][0]
    assert all(abs(ss / tt - 1) > TOLERANCE for ss, tt in zip(slow, typical))
