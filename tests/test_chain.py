"""The chain netlister, adc_bias, and adc8 on the schematic and on the extracted tiles."""

from pathlib import Path

import pytest

from adcgen import bias, chain, chainbench, netlist, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "spice"
EXTRACTED = ROOT / "build" / "extracted_chain" / "adc8.spice"
CASES = Path(__file__).parent / "cases"
SINGLETONS = {1.0: 10, 3.5: 35, 7.0: 70, 10.5: 105, 17.5: 175, 21.0: 210}
START_UP_CORNERS = ("ss_hot", "ff_cold")
START_UP_WITHIN = 2e-6


def known_misses():
    lines = (CASES / "chain_misses.txt").read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


# Netlister

@pytest.mark.parametrize("stages", [3, 9, "8", True, 8.0])
def test_a_chain_length_outside_4_to_8_stops_naming_it(stages):
    with pytest.raises(chain.CompileError, match="--stages"):
        chain.check_stages(stages)


def test_a_stage_cell_missing_from_the_sizing_stops_naming_its_file(tmp_path):
    with pytest.raises(chain.CompileError, match=r"stage1 is missing .*stage1\.spice"):
        chain.compile_chain(4, cells=tmp_path, out=tmp_path / "out")


def test_a_stage_cell_with_other_ports_stops(tmp_path):
    for path in CELLS.glob("*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    text = (tmp_path / "stage3.spice").read_text().replace(".subckt stage3 IN OUT", ".subckt stage3 OUT IN")
    (tmp_path / "stage3.spice").write_text(text)
    with pytest.raises(chain.CompileError, match="stage3 has ports OUT IN"):
        chain.compile_chain(4, cells=tmp_path, out=tmp_path / "out")


# The chains that make compiled before the tests, so that no worker compiles its own
@pytest.fixture(scope="module")
def compiled():
    paths = {stages: CELLS / f"{chain.chain_name(stages)}.spice" for stages in range(4, 9)}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    assert not missing, f"run make first: {', '.join(missing)} missing"
    return paths


def test_a_chain_compiled_here_equals_the_one_make_compiled(compiled, tmp_path):
    path, bias_path = chain.compile_chain(4, cells=CELLS, out=tmp_path)
    # the first line names the folder of the cells
    assert path.read_text().splitlines()[1:] == compiled[4].read_text().splitlines()[1:]
    assert bias_path.read_text() == (CELLS / bias_path.name).read_text()


def subcircuit_line(path, name):
    lines = netlist.joined_lines(Path(path).read_text())
    return next(line.split() for line in lines if line.lower().startswith(f".subckt {name} "))


@pytest.mark.parametrize("stages", range(4, 9))
def test_every_chain_has_the_ports_of_the_ports_table(compiled, stages):
    ports = subcircuit_line(compiled[stages], f"adc{stages}")[2:]
    bits = [f"B[{bit}]" for bit in reversed(range(stages))]
    trims = [f"TRIM{stage}[{bit}]" for stage, count in ((1, 6), (2, 5), (3, 4), (4, 3))
             for bit in reversed(range(count))]
    assert ports == ["VDD", "VSS", "IIN", "IREF"] + bits + trims


@pytest.mark.parametrize("stages", range(4, 9))
def test_every_chain_holds_each_cell_once_and_a_bias_of_its_length(compiled, stages):
    lines = netlist.joined_lines(Path(compiled[stages]).read_text())
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert len(names) == len(set(names))
    assert bias.bias_name(stages) in names
    feeds = subcircuit_line(compiled[stages], bias.bias_name(stages))[2:]
    assert feeds == ["IREF", "OFS"] + [f"F{index}" for index in range(1, stages + 1)] + ["VDD", "VSS"]
    assert len(stage_instances(lines, names)) == stages


def stage_instances(lines, subcircuits):
    stages = {name.lower() for name in subcircuits if name.lower().startswith("stage")}
    return [line.split()[0] for line in lines
            if line.upper().startswith("X") and line.split()[-1].lower() in stages]


def test_devices_inside_a_stage_are_not_counted_as_stages():
    lines = [".subckt stage1 a b", "XSH a b c d sg13_hv_nmos w=1u l=1u", ".ends",
             ".subckt adc2 a b", "XS1 IIN R2 stage1", "XS2 R2 R3 stage_n", ".ends"]
    assert stage_instances(lines, ["stage1", "stage_n", "adc2"]) == ["XS1", "XS2"]


def test_the_last_residue_goes_into_a_diode_of_the_other_polarity(compiled):
    text = Path(compiled[5]).read_text()
    assert "XTERM R6 R6 VDD VDD sg13_hv_pmos" in text
    assert "XTERM R9 R9 VSS VSS sg13_hv_nmos" in Path(compiled[8]).read_text()


# adc_bias alone

@pytest.mark.parametrize("corner", sizing.CORNERS)
def test_adc_bias_feeds_every_stage_its_iref_and_iin_half_an_lsb(compiled, tmp_path, corner):
    netlist = Path(compiled[8]).parent / "adc_bias.spice"
    currents, supply, _ = chainbench.feed_currents(corner, netlist, tmp_path)
    for index in range(1, 9):
        nominal = sizing.nominal_feed(index)
        assert currents[f"f{index}"] == pytest.approx(nominal, rel=2e-3), index
    assert currents["ofs"] == pytest.approx(bias.OFFSET, rel=0.2)


def test_adc_bias_supply_matches_its_count_of_fingers(compiled, tmp_path):
    netlist = Path(compiled[8]).parent / "adc_bias.spice"
    _, supply, _ = chainbench.feed_currents("tt", netlist, tmp_path)
    tables = sizing.Tables()
    plan = bias.plan_bias(sizing.plan_chain(tables=tables), tables)
    assert supply == pytest.approx(bias.supply(plan), rel=0.02)


# adc8 on the schematic

def test_smoke_singletons_and_full_scale(compiled, tmp_path):
    values = [level * 1e-6 for level in SINGLETONS] + [25.6e-6, 30e-6]
    expected = list(SINGLETONS.values()) + [255, 255]
    read, _ = chainbench.held_codes("tt", compiled[8], tmp_path, values, hold=1e-6, name="smoke")
    found = {f"smoke {value * 1e6:g} uA" for value, want, got in zip(values, expected, read)
             if abs(got - want) > (1 if want != 255 else 0)}
    assert found <= known_misses(), (sorted(found - known_misses()), read)


@pytest.mark.parametrize("corner", START_UP_CORNERS)
@pytest.mark.parametrize("level, ideal", [(0.0, 0), (10.5e-6, 105)])
def test_start_up_reaches_its_code_within_2_us(compiled, tmp_path, corner, level, ideal):
    _, (time, code) = chainbench.held_codes(corner, compiled[8], tmp_path, [level], hold=0.0, settle=4e-6,
                                            name="start")
    final = int(code[-1])
    late = code[time >= START_UP_WITHIN]
    found = set()
    if abs(final - ideal) > 1:
        found.add(f"start-up {corner} {level * 1e6:g} uA code")
    if (late != final).any():
        found.add(f"start-up {corner} {level * 1e6:g} uA within 2 us")
    assert found <= known_misses(), (sorted(found - known_misses()), final)


def test_short_chain_bench_on_the_127_128_carry(compiled, tmp_path):
    # a window from the centre of code 127 to that of 128, ramped at the slope of the bench's own
    # carry windows, and both steps in one run
    transition = chainbench.nominal_transition(128)
    half = chainbench.LSB / 2
    chosen = [("128c", transition - half, transition + half)]
    steps = [("127c", "128c"), ("128c", "127c")]
    results, _ = chainbench.run(compiled[8], tmp_path, ("tt",), jobs=2, supply=False, chosen_windows=chosen,
                                steps=steps, ramp=chainbench.RAMP * half / chainbench.WINDOW, step_runs=1)
    result = results["tt"]
    assert not result.failures
    assert set(result.levels) == {"127c", "128c"}
    assert result.levels["128c"].value - result.levels["127c"].value == pytest.approx(100e-9, rel=1e-6)
    assert [(step.start, step.end) for step in result.steps] == steps
    found = {f"chain tt {step.start}->{step.end} fails" for step in result.steps if not step.settled}
    assert found <= known_misses(), sorted(found - known_misses())


# adc8 on the extracted tiles

@pytest.fixture(scope="module")
def extracted():
    assert EXTRACTED.is_file(), f"run make first: {EXTRACTED} missing"
    return EXTRACTED


def test_the_extracted_chain_takes_every_tile_from_its_extraction(extracted):
    text = extracted.read_text()
    for cell in ("stage1", "stage2", "stage3", "stage4", "stage_n", "stage_p", "trim1", "trim2", "trim3", "trim4"):
        assert f"* {cell}, extracted by Magic" in text, cell
    assert "written by adcgen.netlist" in text.split("* adc_bias")[1]


@pytest.mark.parametrize("corner, case", [("ss_hot", "0->128c"), ("tt", "0->128c"), ("ff_cold", "0 nA"),
                                          ("ff_cold", "12 nA"), ("fs_hot", "0 nA"), ("fs_hot", "12 nA"),
                                          ("tt", "0->12.87 uA"), ("tt", "1.540 uA"),
                                          ("tt", "12.86->12.74 uA"), ("tt", "19.26->19.14 uA")])
def test_extracted_chain_holds_its_code(extracted, tmp_path, corner, case):
    job = chainbench.held_job(corner, extracted, tmp_path, case)
    outcome = chainbench.run_jobs([job], 1)[0]
    if isinstance(outcome, spice.SpiceError):
        raise outcome
    moved, last = chainbench.still_moving(job, corner)
    found = {f"extracted chain {corner} {case} still moving"} if moved else set()
    assert found <= known_misses(), (sorted(found - known_misses()), moved, last)


def test_extracted_chain_crosses_stage_4s_15_16_transition_without_chatter(extracted, tmp_path):
    job = chainbench.held_job("tt", extracted, tmp_path, "ramp 15/16")
    spice.run(**job)
    longest, last = chainbench.ramp_unsettled(job, "tt", "ramp 15/16")
    found = {"extracted chain tt ramp 15/16 unsettled"} if longest > chainbench.RAMP_STEADY else set()
    assert found <= known_misses(), (sorted(found - known_misses()), longest, last)
