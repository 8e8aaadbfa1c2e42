"""ROM content files and macro configurations: good ones parse, every bad one is refused with
an error naming file and line, through the CLI without a traceback, and nothing is written."""
import shutil
import subprocess
import sys

import pytest

from guidedot.rom import macro
from guidedot.rom.config import read_config
from guidedot.rom.plan import GROUPS_PER_TAP, plan
from guidedot.rom.content import RomInputError, read_rom

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
BAD = CASES / "bad"
sys.path.insert(0, str(CASES))
from make_cases import good_images  # noqa: E402

# deliberate test bugs: the bad content files of tests/cases/bad, each refused naming file and line
# bad file -> (line the error must name, words it must say)
BAD_HEX = {
    "header_missing.hex": (3, "no '// width: N' header"),
    "width_missing.hex": (3, "word before the '// width: N' header"),
    "depth_missing.hex": (3, "word before the '// depth: N' header"),
    "width_contradicts.hex": (4, "width 8 contradicts line 2"),
    "depth_repeated.hex": (4, "depth 4 repeats line 3"),
    "header_after_words.hex": (6, "header after the first word"),
    "width_not_a_number.hex": (2, "width 'four' is not a decimal number"),
    "word_too_wide.hex": (6, "word '1F' is wider than 4 bits"),
    "not_hex.hex": (9, "word 'G1' is not hexadecimal"),
    "address_not_supported.hex": (4, "word '@0' is not hexadecimal"),
    "two_words_on_a_line.hex": (4, "2 words on one line"),
    "too_few_words.hex": (11, "7 words, header says depth 8"),
    "too_many_words.hex": (8, "more than depth 4 words"),
    "width_0.hex": (2, "width 0 is out of range 1..16"),
    "width_17.hex": (2, "width 17 is out of range 1..16"),
    "depth_68.hex": (3, "depth 68 is out of range 2..64"),
    "depth_6.hex": (3, "depth 6 is not a multiple of 4"),
    "depth_2.hex": (3, "depth 2 is not a multiple of 4"),
}
# deliberate test bugs: the bad configurations of tests/cases/bad, each refused naming the blamed file and line
BAD_YAML = {
    "words_disagree.yaml": ("words_disagree.yaml", 3, "words 32 disagrees with tests/cases/rom16x4.hex depth 16"),
    "bits_disagree.yaml": ("bits_disagree.yaml", 4, "bits 8 disagrees with tests/cases/rom16x4.hex width 4"),
    "vcc_rp_past_bvceo.yaml": ("vcc_rp_past_bvceo.yaml", 6, "vcc_rp max 1.365 V"),
    "vcc_rp_at_limit.yaml": ("vcc_rp_at_limit.yaml", 6, "BVceo"),
    "vcc_rp_tolerance_negative.yaml": ("vcc_rp_tolerance_negative.yaml", 6, "tolerance -0.1"),
    "vcc_rp_nominal_nan.yaml": ("vcc_rp_nominal_nan.yaml", 6, "'nominal' must be a finite number, not nan"),
    "vcc_rp_tolerance_inf.yaml": ("vcc_rp_tolerance_inf.yaml", 6, "'tolerance' must be a finite number, not inf"),
    "vcc_rp_nominal_minus_inf.yaml": ("vcc_rp_nominal_minus_inf.yaml", 6, "'nominal' must be a finite number, not -inf"),
    "column_mux_8.yaml": ("column_mux_8.yaml", 5, "column_mux 8: only 4"),
    "bits_is_text.yaml": ("bits_is_text.yaml", 4, "'bits' must be an integer"),
    "name_not_a_cell_name.yaml": ("name_not_a_cell_name.yaml", 2, "name '16x4'"),
    "unknown_key.yaml": ("unknown_key.yaml", 8, "unknown key 'colum_mux'"),
    "repeated_key.yaml": ("repeated_key.yaml", 8, "key 'bits' repeats line 4"),
    "content_missing_key.yaml": ("content_missing_key.yaml", 2, "has no 'content'"),
    "content_not_found.yaml": ("content_not_found.yaml", 7, "no_such_file.hex not found"),
    "content_is_bad.yaml": ("not_hex.hex", 9, "word 'G1' is not hexadecimal"),  # the hex is blamed
    "not_yaml.yaml": ("not_yaml.yaml", 3, "not valid YAML"),
}


def _cli(config, out, capsys):
    rc = macro.main([str(config), "--out", str(out)])
    return rc, capsys.readouterr()


def test_every_bad_file_is_tested():
    assert sorted(p.name for p in BAD.iterdir()) == sorted([*BAD_HEX, *BAD_YAML])


@pytest.mark.parametrize("name", BAD_HEX)
def test_bad_content_file_names_file_and_line(name):
    """Deliberate test bugs: each bad content file of tests/cases/bad (BAD_HEX); read_rom must
    refuse it naming file and line."""
    line, words = BAD_HEX[name]
    path = (BAD / name).relative_to(ROOT)
    with pytest.raises(RomInputError) as e:
        read_rom(path)
    assert str(e.value).startswith(f"tests/cases/bad/{name}:{line}: ")
    assert words in str(e.value)


@pytest.mark.parametrize("name", BAD_HEX)
def test_bad_content_file_through_cli_writes_nothing(name, tmp_path, capsys):
    """Deliberate test bugs: each bad content file (BAD_HEX) through the CLI; exit 2, one error
    naming file and line, no traceback, nothing written."""
    line, words = BAD_HEX[name]
    config = tmp_path / "c.yaml"
    config.write_text(f"name: bad\nwords: 16\nbits: 4\ncolumn_mux: 4\n"
                      f"vcc_rp: {{nominal: 1.2, tolerance: 0.1}}\ncontent: {BAD / name}\n")
    rc, io = _cli(config, tmp_path / "out", capsys)
    assert rc == 2 and io.out == ""
    assert io.err.startswith(f"error: {BAD / name}:{line}: "), io.err
    assert words in io.err and "Traceback" not in io.err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", BAD_YAML)
def test_bad_configuration_names_file_and_line(name, monkeypatch, tmp_path, capsys):
    """Deliberate test bugs: each bad configuration of tests/cases/bad (BAD_YAML) through the CLI;
    exit 2, an error naming the blamed file and line, no traceback, nothing written."""
    blamed, line, words = BAD_YAML[name]
    monkeypatch.chdir(ROOT)
    rc, io = _cli(f"tests/cases/bad/{name}", tmp_path / "out", capsys)
    assert rc == 2 and io.out == ""
    assert io.err.startswith(f"error: tests/cases/bad/{blamed}:{line}: "), io.err
    assert words in io.err and "Traceback" not in io.err
    assert not (tmp_path / "out").exists()


def test_good_configuration_writes_the_macro(tmp_path, capsys):
    """The control for the cases above: the same CLI call with good input writes."""
    rc, io = _cli(CASES / "rom16x4.yaml", tmp_path / "out", capsys)
    assert rc == 0, io.err
    written = sorted(p.name for p in (tmp_path / "out" / "rom16x4").iterdir())
    assert written == ["build.log", "rom16x4.cdl", "rom16x4.gds", "rom16x4.hex", "rom16x4.lef", "rom16x4.png",
                       "rom16x4.v", "rom16x4_datasheet.md", "rom16x4_stub.v"]
    assert "read-back from the GDS: equals the content" in io.out
    assert (tmp_path / "out" / "rom16x4" / "build.log").read_text().splitlines()[0].startswith("plan: ")


def test_cli_error_is_one_line_without_traceback(tmp_path):
    """Deliberate test bug: tests/cases/bad/content_is_bad.yaml given to `python -m
    guidedot.rom.macro`; stderr is exactly one error line naming the hex file and line, and nothing
    is written."""
    r = subprocess.run([sys.executable, "-m", "guidedot.rom.macro", "tests/cases/bad/content_is_bad.yaml",
                        "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stderr == "error: tests/cases/bad/not_hex.hex:9: word 'G1' is not hexadecimal\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", list(good_images()))
def test_good_cases_are_the_generated_ones(name):
    """The committed files are what make_cases.py writes, and parse back to its words."""
    width, words = good_images()[name]
    cfg = read_config(CASES / f"{name}.yaml")
    assert (cfg.name, cfg.bits, cfg.words) == (name, width, len(words))
    assert list(cfg.content.words) == words
    assert cfg.vcc_rp_max < 1.35


def test_readmemh_reads_the_same_words(tmp_path):
    """The content file is a $readmemh file: Icarus Verilog reads the same words."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog not on PATH (the Makefile's venv step installs it)"
    hexfile = CASES / "rom64x16_random.hex"
    tb = tmp_path / "tb.v"
    tb.write_text(f'module tb; reg [15:0] m [0:63]; integer i;\n'
                  f'initial begin $readmemh("{hexfile}", m); for (i = 0; i < 64; i = i + 1) '
                  f'$display("%h", m[i]); end endmodule\n')
    subprocess.run([iverilog, "-o", str(tmp_path / "tb"), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb")], capture_output=True, text=True, check=True).stdout
    words = [int(w, 16) for w in out.split() if len(w) == 4]
    assert words == list(read_rom(hexfile).words)


@pytest.mark.parametrize("name", list(good_images()))
def test_taps_every_four_mux_groups_at_most(name):
    """The dummy group, then one group per output bit; a tap column after at most four groups,
    and at least one (its Metal4 straps carry the supplies)."""
    cols = plan(read_config(CASES / f"{name}.yaml")).group_columns()
    assert [s for s in cols if s != "tap"] == list(range(1 + good_images()[name][0]))
    runs = "".join("t" if s == "tap" else "g" for s in cols).split("t")
    assert len(runs) >= 2 and max(map(len, runs)) <= GROUPS_PER_TAP


def test_bit_mapping():
    """Word w in wordline w//4, mux column w%4; bit b in bit column 4b + w%4."""
    p = plan(read_config(CASES / "rom16x4.yaml"))
    words = list(p.cfg.content.words)
    hits = {(r, c) for r in range(4) for c in range(16) if p.bit(r, c)}
    want = {(w // 4, 4 * b + w % 4) for w in range(16) for b in range(4) if words[w] >> b & 1}
    assert hits == want and len(hits) == sum(bin(w).count("1") for w in words)
