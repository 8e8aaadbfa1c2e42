"""Write the ROM test cases (content files and configurations) deterministically.

    python tests/cases/make_cases.py        (rewrites tests/cases/*.hex|yaml and tests/cases/bad/*)

Good images: 64x16 checkerboard, all zero, all one, a 16x4 image with every row different,
64x16 random words from a fixed seed, 64x16 words equal to their address, the smallest macro
(4x1), an odd size (44x7), and the adverse pattern for a stored 0 at 64x16, 64x4 and 64x1 (every
stored-0 bit has both neighbouring bitlines programmed on its wordline). Bad inputs: one file per error the readers must
report (tests/test_10_romfile.py holds the file and line each must name)."""
from __future__ import annotations

import random
from pathlib import Path

HERE = Path(__file__).resolve().parent
MUX = 4
SEED = 20260606


def checker(words: int, bits: int) -> list[int]:
    """A checkerboard in the layout: bit column c = 4*b + w%4 and row r = w//4, so bit b of
    word w is 1 where r + c is even; each word is then all ones or all zeros."""
    ones = (1 << bits) - 1
    return [ones if (w // MUX + w % MUX) % 2 == 0 else 0 for w in range(words)]


def adverse(words: int, bits: int, seed: int) -> list[int]:
    """Every stored 0 between two stored 1s on its wordline: along each wordline's data bitlines
    (bit column c = 4 b + w % 4, left to right) no two 0s are adjacent and the last bitline holds
    a 1 (it has no neighbour on its right); the first bitline's left neighbour is the dummy
    group's replica bitline, programmed on every data wordline. Within that rule the bits are
    drawn from a fixed seed, so the words differ and each bit column holds both values."""
    rng = random.Random(seed)
    out = [0] * words
    for r in range(words // MUX):
        prev = 1
        for c in range(MUX * bits):
            last = c == MUX * bits - 1
            bit = 1 if (prev == 0 or last) else rng.getrandbits(1)
            if bit:
                out[MUX * r + c % MUX] |= 1 << (c // MUX)
            prev = bit
    return out


def good_images() -> dict[str, tuple[int, list[int]]]:
    rng = random.Random(SEED)
    return {
        "rom64x16_checker": (16, checker(64, 16)),
        "rom64x16_zeros": (16, [0] * 64),
        "rom64x16_ones": (16, [0xFFFF] * 64),
        "rom16x4": (4, [(7 * w + 3) % 16 for w in range(16)]),  # a permutation: rows all differ
        "rom64x16_random": (16, [rng.getrandbits(16) for _ in range(64)]),
        "rom64x16_address": (16, list(range(64))),              # each word its own address
        "rom4x1": (1, [1, 0, 0, 1]),                            # the smallest macro
        "rom44x7": (7, [rng.getrandbits(7) for _ in range(44)]),  # an odd size: 11 wordlines
        "rom64x16_adverse": (16, adverse(64, 16, SEED + 1)),    # each stored 0 between two 1s
        "rom64x4_adverse": (4, adverse(64, 4, SEED + 2)),       # bitlines as long as the 64x16's
        "rom64x1_adverse": (1, adverse(64, 1, SEED + 3)),       # the same with one amp: CI's extraction
    }


def hex_text(title: str, width: int, words: list[int]) -> str:
    digits = (width + 3) // 4
    lines = [f"// width: {width}", f"// depth: {len(words)}", f"// {title}: written by tests/cases/make_cases.py"]
    for a, w in enumerate(words):
        if a % 16 == 0:
            lines.append(f"// address {a}")
        lines.append(f"{w:0{digits}X}")
    return "\n".join(lines) + "\n"


def yaml_text(name: str, words: int, bits: int, content: str, nominal=1.2, tol=0.10, mux=MUX) -> str:
    return (f"name: {name}\nwords: {words}\nbits: {bits}\ncolumn_mux: {mux}\n"
            f"vcc_rp: {{nominal: {nominal}, tolerance: {tol}}}\ncontent: {content}\n")


H = "// width: 4\n// depth: 4\n"  # a valid header for the short bad files
BAD_HEX = {
    "header_missing.hex": "// a file with no header\n\n",
    "width_missing.hex": "// depth: 4\n0\n1\n2\n3\n",
    "depth_missing.hex": "// width: 4\n0\n1\n2\n3\n",
    "width_contradicts.hex": H + "// width: 8\n0\n1\n2\n3\n",
    "depth_repeated.hex": H + "// depth: 4\n0\n1\n2\n3\n",
    "header_after_words.hex": H + "0\n1\n// width: 4\n2\n3\n",
    "width_not_a_number.hex": "// width: four\n// depth: 4\n0\n1\n2\n3\n",
    "word_too_wide.hex": H + "0\n1\n1F\n3\n",
    "not_hex.hex": H + "// the fourth word is not hexadecimal\n0\n1\n\n2\nG1\n",
    "address_not_supported.hex": H + "@0\n0\n1\n2\n3\n",
    "two_words_on_a_line.hex": H + "0 1\n2\n3\n",
    "too_few_words.hex": "// width: 4\n// depth: 8\n0\n1\n2\n3\n4\n5\n6\n// end\n",
    "too_many_words.hex": H + "0\n1\n2\n3\n4\n",
    "width_0.hex": "// width: 0\n// depth: 4\n0\n0\n0\n0\n",
    "width_17.hex": "// width: 17\n// depth: 4\n0\n0\n0\n0\n",
    "depth_68.hex": "// width: 4\n// depth: 68\n" + "0\n" * 68,
    "depth_6.hex": "// width: 4\n// depth: 6\n" + "0\n" * 6,
    "depth_2.hex": "// width: 4\n// depth: 2\n0\n0\n",
}

GOOD16 = "../rom16x4.hex"
BAD_YAML = {
    "words_disagree.yaml": yaml_text("bad_words", 32, 4, GOOD16),
    "bits_disagree.yaml": yaml_text("bad_bits", 16, 8, GOOD16),
    "vcc_rp_past_bvceo.yaml": yaml_text("bad_vcc", 16, 4, GOOD16, nominal=1.3, tol=0.05),
    "vcc_rp_at_limit.yaml": yaml_text("bad_vcc", 16, 4, GOOD16, nominal=1.35, tol=0.0),
    "vcc_rp_tolerance_negative.yaml": yaml_text("bad_vcc", 16, 4, GOOD16, tol=-0.1),
    "vcc_rp_nominal_nan.yaml": yaml_text("bad_vcc", 16, 4, GOOD16, nominal=".nan"),
    "vcc_rp_tolerance_inf.yaml": yaml_text("bad_vcc", 16, 4, GOOD16, tol=".inf"),
    "vcc_rp_nominal_minus_inf.yaml": yaml_text("bad_vcc", 16, 4, GOOD16, nominal="-.inf"),
    "column_mux_8.yaml": yaml_text("bad_mux", 16, 4, GOOD16, mux=8),
    "bits_is_text.yaml": yaml_text("bad_bits", 16, '"4"', GOOD16),
    "name_not_a_cell_name.yaml": yaml_text("16x4", 16, 4, GOOD16),
    "unknown_key.yaml": yaml_text("bad_key", 16, 4, GOOD16) + "colum_mux: 4\n",
    "repeated_key.yaml": yaml_text("bad_key", 16, 4, GOOD16) + "bits: 4\n",
    "content_missing_key.yaml": yaml_text("bad_key", 16, 4, GOOD16).replace(f"content: {GOOD16}\n", ""),
    "content_not_found.yaml": yaml_text("bad_path", 16, 4, "../no_such_file.hex"),
    "content_is_bad.yaml": yaml_text("bad_content", 16, 4, "not_hex.hex"),
    "not_yaml.yaml": "name: [unclosed\nwords: 16\n",
}


# The first line of every bad file says what it is (the line numbers the tests expect count it).
BAD_LINE = "deliberate test bug: a bad input the reader must refuse, naming this file and line (tests/test_10_romfile.py)"


def bad_files() -> dict[str, str]:
    out = {name: f"// {BAD_LINE}\n" + text for name, text in BAD_HEX.items()}
    out.update({name: f"# {BAD_LINE}\n" + text for name, text in BAD_YAML.items()})
    return out


def main() -> None:
    for name, (width, words) in good_images().items():
        (HERE / f"{name}.hex").write_text(hex_text(name, width, words))
        (HERE / f"{name}.yaml").write_text(yaml_text(name, len(words), width, f"{name}.hex"))
    bad = HERE / "bad"
    bad.mkdir(exist_ok=True)
    for name, text in bad_files().items():
        (bad / name).write_text(text)


if __name__ == "__main__":
    main()
