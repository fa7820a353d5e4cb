"""The logic (rtl/): Verilator lint, and unit checks of adsteer_tx in Icarus
(tb/rtl_unit_tb.sv) against the project's reference (benches/lanemeas/prbs.py and
pam4.py) and the register map of docs/registers.md. Each check fails, never skips,
when a tool is missing."""
import os
import random
import re
import shutil
import subprocess

import pytest

from lanemeas import pam4, prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", f) for f in
       ("prbs7.sv", "pam4_map.sv", "regs.sv", "train_seq.sv", "adsteer_tx.sv")]
BENCH = os.path.join(ROOT, "tb", "rtl_unit_tb.sv")
RUN = os.path.join(ROOT, "build", "rtl", "unit")
# margins of the bench far end, mV, per post code (tb/rtl_unit_tb.sv, fe_margin)
FE_MARGIN = [-1, 5, 10, 18, 25, 30, 33, 35, 37, 36, 34, 30, 26, 20, 12, 5]
STEP = 4
CHECK_GUARD = 8   # mV, train_seq's CHECK_GUARD: the final check's offset below the margin
# the duty loop's defaults (rtl/train_seq.sv, docs/registers.md): word clocks from a
# code change to its first reading, the same for the start code, readings a code
DUTY_SETTLE, DUTY_SETTLE_START, DUTY_READS, DUTY_GAP, DUTY_RETRIES = 32, 54, 9, 1, 7
JUDGE = DUTY_SETTLE + (DUTY_READS - 1) * DUTY_GAP              # word clocks a code
JUDGE_START = DUTY_SETTLE_START + (DUTY_READS - 1) * DUTY_GAP  # the start code


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: the logic checks need it"
    return path


def word_int(bits):
    return sum(b << i for i, b in enumerate(bits))


def int_bits(v, n):
    return [(v >> i) & 1 for i in range(n)]


@pytest.fixture(scope="module")
def sim():
    """Compile the bench once (and once more with TRAIN_TIMEOUT = 300); return a
    runner of one case that gives the bench's lines."""
    tool("iverilog")
    tool("vvp")
    os.makedirs(RUN, exist_ok=True)
    images = {}
    for tag, extra in (("default", []), ("tt300", ["-Prtl_unit_tb.TRAIN_TIMEOUT=300"])):
        out = os.path.join(RUN, f"rtl_unit_{tag}.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "rtl_unit_tb",
                        "-o", out, *extra, *RTL, BENCH],
                       check=True, capture_output=True, text=True)
        images[tag] = out

    def run(*args, image="default"):
        p = subprocess.run(["vvp", "-n", images[image], *args],
                           capture_output=True, text=True, timeout=300)
        assert p.returncode == 0, p.stdout + p.stderr
        lines = p.stdout.splitlines()
        assert "end = 1" in lines, "the bench did not reach its end:\n" + p.stdout
        # the RTL's assertions are compiled in and none failed
        f = figures(lines)
        assert f.get("assert_fails") == 0, "an assertion of the RTL failed:\n" + "\n".join(
            ln for ln in (p.stdout + p.stderr).splitlines() if "ERROR" in ln)[:3000]
        assert f.get("a_known_word_hits", 0) > 0, "the RTL's assertions did not run"
        return lines
    return run


def figures(lines):
    out = {}
    for ln in lines:
        m = re.fullmatch(r"(\w+) = (-?\d+)", ln.strip())
        if m:
            out[m.group(1)] = int(m.group(2))
    return out


def logged(lines, tag):
    out = {}
    for ln in lines:
        w = ln.split()
        if len(w) == 3 and w[0] == tag:
            out[int(w[1])] = int(w[2], 16)
    return out


def halves(word_bits):
    """The two 32-bit bus words of one 64-bit word, from the Python reference."""
    return [word_int(b) for b in pam4.bus_words(pam4.bits_to_symbols(word_bits))]


def bus_bits(tx):
    """Line bits of one bus word: symbol s = (g1, g0) with g1 = MSB, g0 = MSB ^ LSB."""
    bits = []
    for s in range(16):
        msb, lsb = (tx >> s) & 1, (tx >> (16 + s)) & 1
        bits += [msb, msb ^ lsb]
    return bits


def test_verilator_lint_clean():
    tool("verilator")
    p = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "adsteer_tx", *RTL],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "%Warning" not in p.stderr, p.stderr


def test_generator_matches_reference(sim):
    gen = logged(sim("+case=gen"), "gen")
    bits = []
    for k in range(4):
        bits += int_bits(gen[k], 64)
    assert bits[:254] == prbs.prbs7(254)
    assert bits[:7] == [1] * 7       # the seed 0x7F comes out first


def test_word_maps_to_tx_data(sim, tmp_path):
    rng = random.Random(7)
    words = [rng.getrandbits(64) for _ in range(60)]
    # symbol j of word 0 has level index j % 4 and word 1 is all one level: each
    # position and each Gray pair is distinguishable
    pairs = [(0, 0), (0, 1), (1, 1), (1, 0)]
    words[0] = word_int([b for j in range(32) for b in pairs[j % 4]])
    words[1] = word_int([0, 1] * 32)
    words += [0] * 4
    f = tmp_path / "words.hex"
    f.write_text("".join(f"{w:016x}\n" for w in words))
    lines = sim("+case=map", f"+words={f}")
    wlog, txlog = logged(lines, "word"), logged(lines, "tx")
    checked = 0
    for k, w in wlog.items():
        if w == 0 or 2 * k + 4 not in txlog:
            continue
        first, second = halves(int_bits(w, 64))
        # the word sampled at word edge k is on tx_data after load edges 2k+3 and 2k+4
        assert txlog[2 * k + 3] == first, f"word edge {k}: first half"
        assert txlog[2 * k + 4] == second, f"word edge {k}: second half"
        checked += 1
    assert checked >= 50
    # known answers, by hand: word 0 has symbols 00 01 11 10 ... (MSB 0 0 1 1, LSB
    # 0 1 0 1 a group of four); word 1 is all 01 (level -1: MSB 0, LSB 1)
    k0 = next(k for k, w in wlog.items() if w == words[0])
    assert txlog[2 * k0 + 3] == txlog[2 * k0 + 4] == 0xAAAACCCC
    assert txlog[2 * k0 + 5] == txlog[2 * k0 + 6] == 0xFFFF0000


def test_line_carries_prbs7_in_order(sim):
    txlog = logged(sim("+case=line"), "tx")
    bits = []
    for e in sorted(txlog):
        bits += bus_bits(txlog[e])
    assert len(bits) >= 254
    assert prbs.check_prbs7(bits) == 0
    ref = prbs.prbs7(127)
    offsets = [o for o in range(127) if all(bits[i] == ref[(i + o) % 127] for i in range(len(bits)))]
    assert len(offsets) == 1


def test_register_reads_and_writes(sim):
    f = figures(sim("+case=regs"))
    assert f["id"] == 0xAD57 and f["id_after_write"] == 0xAD57
    assert f["ctrl_reset"] == 0x0011
    assert f["dcc_ovr_reset"] == 16 and f["post_ovr_reset"] == 0
    assert f["reg_err_reset"] == 0 and f["chk_stat_reset"] == 0
    assert f["dcc_ovr_w"] == 0x15 and f["post_ovr_w"] == 0xB
    assert f["fe_stat_w"] == 0x8123
    assert f["chk_stat_after_write"] == 0      # read-only: the write is ignored
    assert f["unused_0x20"] == 0
    assert f["reg_err_in_range"] == 0          # no error bit for writes in range or to RO
    assert f["ctrl_w"] == 0x3D             # restart reads 0
    # both overrides and a restart: trained at once with the override codes on the pins
    assert f["dcc_code"] == 0x15 and f["dcc_trim"] == 0x15
    assert f["post_code"] == 0xB and f["post_therm"] == (1 << 11) - 1
    assert f["train_done"] == 1 and f["train_fail"] == 0
    assert f["status"] == status(1, 0, 0, 1, 1, 8)
    assert f["status"] == (8 << 8) | 0xE1  # done [0], duty [5], post [6], slot [7] done, state 8
    assert f["train_cycles"] == 1          # both overrides: done at the start edge


# REG_ERR bits (docs/registers.md, register map)
ERR_CTRL, ERR_DCC_OVR, ERR_POST_OVR = 1 << 0, 1 << 1, 1 << 2


def test_register_writes_out_of_range_are_refused(sim):
    """A write with a bit outside a field's range leaves the field and its pins as
    they were and sets the field's REG_ERR bit, which stays until a write of
    REG_ERR (any value) clears it; the ends of each range are taken."""
    f = figures(sim("+case=regs"))
    # DCC_OVR 0..31: 32, 40 (the old cut drove code 8) and bit 15 alone are refused
    assert f["dcc_ovr_32"] == 0x15 and f["reg_err_dcc_32"] == ERR_DCC_OVR
    assert f["reg_err_cleared"] == 0
    assert f["dcc_ovr_40"] == 0x15 and f["reg_err_dcc_40"] == ERR_DCC_OVR
    assert f["dcc_trim_40"] == 0x15
    assert f["reg_err_cleared_ffff"] == 0
    assert f["dcc_ovr_8000"] == 0x15 and f["reg_err_dcc_8000"] == ERR_DCC_OVR
    # POST_OVR 0..15: 16 (the old cut read 0 and turned the post tap off) is refused;
    # the bits are sticky, one a field
    assert f["post_ovr_16"] == 0xB and f["post_therm_16"] == (1 << 11) - 1
    assert f["reg_err_post_16"] == ERR_DCC_OVR | ERR_POST_OVR
    # CTRL [7:0]: bit 8 refuses the whole write, its restart too (no training starts)
    assert f["ctrl_0113"] == 0x3D
    assert f["reg_err_ctrl_0113"] == ERR_DCC_OVR | ERR_POST_OVR | ERR_CTRL
    assert f["status_0113"] == f["status"] and f["train_cycles_0113"] == 1
    assert f["reg_err_cleared_0001"] == 0
    # the ends of the ranges
    assert f["dcc_ovr_31"] == 31 and f["dcc_ovr_0"] == 0 and f["post_ovr_15"] == 15
    assert f["ctrl_002d"] == 0x2D and f["reg_err_ends"] == 0
    # CTRL.slot_track_off [7] is taken
    assert f["ctrl_00ad"] == 0xAD and f["reg_err_ctrl_00ad"] == 0
    # the register assertions were reached: refused and taken writes, REG_ERR
    assert f["a_refused_hits"] == 8 and f["a_taken_hits"] >= 14 and f["a_reg_err_hits"] > 0


def ERR_DCC_OVRQ(q):
    """REG_ERR bit of DCC_OVR0..3 (docs/registers.md): [3 + q]."""
    return 1 << (3 + q)


def test_per_phase_dcc_registers(sim):
    """DCC_OVR0..3 (0x14..0x17) reach their own phase's code on dcc_trim under
    CTRL.dcc_ovr and read back in DCC_CODE0..3 (0x10..0x13); a write of DCC_OVR (0x03)
    writes all four and DCC_OVR reads DCC_OVR0; DCC_CODE (0x02) is the rounded mean
    of the four; a write out of 0..31 is refused with the phase's own REG_ERR bit."""
    f = figures(sim("+case=regs"))
    assert [f[f"dcc_ovr{q}_all"] for q in range(4)] == [20] * 4
    codes = [20, 7, 31, 0]
    assert [f[f"dcc_ovr{q}"] for q in range(4)] == codes
    assert [f[f"dcc_code{q}"] for q in range(4)] == codes
    assert [f[f"pin_c{q}"] for q in range(4)] == codes
    assert f["dcc_code_mean"] == (sum(codes) + 2) // 4 == 15
    assert f["dcc_ovr_reads0"] == 20
    assert f["dcc_ovr2_32"] == 31 and f["reg_err_ovr2_32"] == ERR_DCC_OVRQ(2)
    assert f["pin_c2_32"] == 31
    assert f["dcc_ovr0_100"] == 20 and f["reg_err_ovr0_100"] == ERR_DCC_OVRQ(2) | ERR_DCC_OVRQ(0)
    assert f["dcc_ovr3_31"] == 31 and f["reg_err_ovr_ends"] == 0
    assert f["dcc_ovr1_33"] == 7 and f["reg_err_dcc_33"] == ERR_DCC_OVR
    assert f["unused_0x18"] == 0


# ---- the PRBS7 checker against its reference (benches/lanemeas/prbs.lock_check_prbs7)
with open(os.path.join(ROOT, "rtl", "prbs7.sv")) as _f:
    _m = re.search(r"localparam int unsigned LossErrs = (\d+);", _f.read())
assert _m, "rtl/prbs7.sv: no LossErrs"
LOSS_ERRS = int(_m.group(1))     # set in the RTL, read here
# edges from a word checked to CHK_ERR holding it: the word at the checker's input
# at edge k is in CHK_ERR after edge k+4 (docs/registers.md, PRBS7)
CHK_LATENCY = 4


def checker_log(lines):
    """{edge: (en, clr, word)} of the bench's `chk` lines."""
    out = {}
    for ln in lines:
        w = ln.split()
        if len(w) == 5 and w[0] == "chk":
            out[int(w[1])] = (int(w[2]), int(w[3]), int(w[4], 16))
    assert out, "the bench logged no checker input"
    return out


def checker_reference(log, read_edge):
    """(CHK_ERR, lock) that a read after edge read_edge gives by the reference: the
    checker runs over each stretch of edges with chk_en, a clear at edge e drops
    every word checked up to e, and CHK_ERR holds the words up to read_edge - 4,
    saturated at 0xFFFF."""
    edges = sorted(log)
    assert edges == list(range(edges[0], edges[-1] + 1)), "the log misses an edge"
    runs, run = [], []
    for e in edges:
        if log[e][0]:
            run.append(e)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    per_edge, lock = {}, False
    for run in runs:
        assert run[0] - 1 in log, "the log starts with chk_en set: no tail for the checker"
        counts, locks = prbs.lock_check_prbs7([log[k][2] for k in run], LOSS_ERRS,
                                              prev=log[run[0] - 1][2])
        per_edge.update(zip(run, counts))
        if run[0] <= read_edge <= run[-1]:
            lock = locks[read_edge - run[0]]
        elif run[-1] < read_edge:
            lock = False                          # chk_en fell since: the lock dropped
    clears = [e for e in edges if log[e][1] and e <= read_edge]
    first = clears[-1] + 1 if clears else edges[0]
    total = sum(n for k, n in per_edge.items() if first <= k <= read_edge - CHK_LATENCY)
    return min(total, 0xFFFF), lock


def check_reads(lines, names):
    """Each read of names against the reference; returns the figures."""
    f = figures(lines)
    log = checker_log(lines)
    for name in names:
        err, lock = checker_reference(log, f[name + "_edge"])
        if name.startswith("chk_lock"):
            assert f[name] == int(lock), f"{name}: CHK_STAT {f[name]}, the reference {int(lock)}"
        else:
            assert f[name] == err, f"{name}: CHK_ERR {f[name]}, the reference {err}"
    return f


def prbs_words(n, start=0):
    b = prbs.prbs7(64 * (start + n))
    return [word_int(b[64 * k:64 * k + 64]) for k in range(start, start + n)]


def write_words(path, words):
    path.write_text("".join(f"{w:016x}\n" for w in words))


def test_reference_checker_known_answers():
    clean = prbs_words(10)
    counts, locks = prbs.lock_check_prbs7(clean, 16, prev=0)
    # the first word cannot continue a zero tail; the second locks
    assert counts == [64] + [0] * 9 and locks == [False] + [True] * 9
    counts, _ = prbs.lock_check_prbs7(clean[1:], 16, prev=clean[0])
    assert counts == [0] * 9
    one = list(clean)
    one[5] ^= 1 << 20
    assert prbs.lock_check_prbs7(one, 16)[0] == [64, 0, 0, 0, 0, 1, 0, 0, 0, 0]
    two = list(clean)
    two[5] ^= (1 << 3) | (1 << 60)
    assert sum(prbs.lock_check_prbs7(two, 16)[0]) == 64 + 2
    # all-zero words never lock and count every bit
    assert prbs.lock_check_prbs7([0] * 5, 16) == ([64] * 5, [False] * 5)
    # zeros after lock: the first zero word drops it, three more are still compared
    # (their ones), then 64 each; the first PRBS7 word after them (zero tail) counts
    # 64, the next locks again
    z = clean[:4] + [0] * 8 + clean[4:]
    counts, locks = prbs.lock_check_prbs7(z, 16)
    ones = [bin(w).count("1") for w in clean[4:8]]
    assert counts[4:8] == ones and counts[8:12] == [64] * 4
    assert counts[12] == 64 and counts[13] == 0
    assert locks[6] and not locks[7] and not locks[12] and locks[13]
    # the loss threshold, both sides: 15 errors keep the lock, 16 drop it
    for nbad, lost in ((15, False), (16, True)):
        w = list(clean)
        w[4] ^= (1 << nbad) - 1
        _, lk = prbs.lock_check_prbs7(w, 16)
        assert (not lk[7]) == lost
    with pytest.raises(ValueError):
        prbs.lock_check_prbs7([1 << 64], 16)
    with pytest.raises(ValueError):
        prbs.lock_check_prbs7(clean, 0)


def test_checker_lock_and_single_count(sim, tmp_path):
    """PRBS7 words with one flipped bit at words 20, 40 (next to a word edge) and 55
    (chk_en off), and zero words 70..81: one flipped bit counts 1; chk_en off drops
    the lock, on again it locks on the next PRBS7 word and counts nothing; zero words
    lose the lock and count errors; PRBS7 again regains it. Every read against the
    reference, known answers by hand beside it."""
    words = prbs_words(120)
    words[20] ^= 1 << 20
    words[40] ^= 1 << 62
    words[55] ^= 1 << 5
    for k in range(70, 82):
        words[k] = 0
    f = tmp_path / "prbs.hex"
    write_words(f, words)
    names = ["chk_err_clean", "chk_lock_clean", "chk_err_flip1", "chk_err_cleared",
             "chk_err_flip2", "chk_lock_off", "chk_err_disabled", "chk_err_relocked",
             "chk_lock_relocked", "chk_lock_zeros", "chk_err_zeros", "chk_lock_regained"]
    r = check_reads(sim("+case=checker", f"+words={f}", "+nwords=120"), names)
    assert r["chk_err_clean"] == 0 and r["chk_lock_clean"] == 1
    assert r["chk_err_flip1"] == 1        # one flipped bit counts once
    assert r["chk_err_cleared"] == 0
    assert r["chk_err_flip2"] == 1        # across the word edge too
    assert r["chk_lock_off"] == 0
    assert r["chk_err_disabled"] == 1     # not counted with chk_en off
    assert r["chk_err_relocked"] == 1 and r["chk_lock_relocked"] == 1
    assert r["chk_lock_zeros"] == 0
    # twelve zero words and the PRBS7 word after them: at least the 8 unlocked zero
    # words and that word at 64 each
    assert r["chk_err_zeros"] >= 1 + 9 * 64
    assert r["chk_lock_regained"] == 1
    assert r["a_lock_acq_hits"] == 3 and r["a_lock_seq_hits"] > 0 and r["a_zero_word_hits"] >= 12


def test_checker_counts_zero_words(sim, tmp_path):
    """All-zero words from the start: no lock, 64 errors a word checked."""
    f = tmp_path / "zeros.hex"
    write_words(f, [0] * 20)
    lines = sim("+case=checker_rand", f"+words={f}", "+nwords=20")
    r = check_reads(lines, ["chk_err_rand", "chk_lock_rand"])
    log = checker_log(lines)
    checked = [e for e, (en, _, _) in log.items() if en and e <= r["chk_err_rand_edge"] - CHK_LATENCY]
    assert len(checked) >= 20
    assert r["chk_err_rand"] == 64 * len(checked) and r["chk_lock_rand"] == 0
    assert r["a_zero_word_hits"] >= len(checked) and r["a_lock_acq_hits"] == 0


def mixed_words(rng, n):
    """PRBS7 stretches (some with flipped bits), random words and zero runs."""
    out = []
    pos = 0
    b = prbs.prbs7(64 * 2000)
    while len(out) < n:
        kind = rng.random()
        if kind < 0.6:
            for _ in range(rng.randint(4, 40)):
                w = word_int(b[64 * (pos % 1900):64 * (pos % 1900) + 64])
                pos += 1
                if rng.random() < 0.15:
                    for _ in range(rng.choice([1, 1, 2, 3, 20])):
                        w ^= 1 << rng.randrange(64)
                out.append(w)
        elif kind < 0.8:
            out += [rng.getrandbits(64) for _ in range(rng.randint(1, 6))]
        else:
            out += [0] * rng.randint(1, 8)
            pos += rng.randint(0, 127)       # another phase after the zeros
    return out[:n]


def test_checker_counts_mixed_words(sim, tmp_path):
    """Seeded mixed words (PRBS7 with flipped bits, random words, zero runs): CHK_ERR
    and the lock equal the reference, and the words made the checker lock and lose
    its lock many times."""
    rng = random.Random(11)
    words = mixed_words(rng, 600)
    f = tmp_path / "mixed.hex"
    write_words(f, words)
    r = check_reads(sim("+case=checker_rand", f"+words={f}", "+nwords=600"),
                    ["chk_err_rand", "chk_lock_rand"])
    _, locks = prbs.lock_check_prbs7(words, LOSS_ERRS)
    rises = sum(1 for a, b in zip([False] + locks, locks) if b and not a)
    assert rises >= 10, rises
    assert 0 < r["chk_err_rand"] < 0xFFFF
    assert r["a_lock_acq_hits"] == rises


def test_checker_saturates(sim, tmp_path):
    """2600 random words never lock: 64 errors each, CHK_ERR saturates at 0xFFFF."""
    rng = random.Random(5)
    f = tmp_path / "rand.hex"
    write_words(f, [rng.getrandbits(64) for _ in range(2600)])
    r = check_reads(sim("+case=checker_rand", f"+words={f}", "+nwords=2600"),
                    ["chk_err_rand", "chk_lock_rand"])
    assert r["chk_err_rand"] == 0xFFFF and r["chk_lock_rand"] == 0


def expected_post_search(margins):
    """(code, margin) that the post search of docs/registers.md must choose."""
    best = None
    for c, m in enumerate(margins):
        off = best[1] + STEP if best else 0
        while off <= m:
            best = (c, off)
            off += STEP
    return best


def test_expected_post_search_helper():
    assert expected_post_search(FE_MARGIN) == (8, 36)
    # the first of two equal margins is kept, in both orders
    assert expected_post_search([-1, 9, 8]) == (1, 8)
    assert expected_post_search([-1, 8, 9]) == (1, 8)
    assert expected_post_search([-1, 8, 12]) == (2, 12)
    assert expected_post_search([-1] * 16) is None


def status(done, fail, cause, duty, post, state, slot=None):
    """STATUS of docs/registers.md: [0] train_done, [1] train_fail, [4:2] fail cause,
    [5] duty loop done, [6] post search done, [7] slot loop done (by default as the
    duty loop: it follows it, or both are skipped), [11:8] state."""
    slot = duty if slot is None else slot
    return ((state << 8) | (slot << 7) | (post << 6) | (duty << 5) | (cause << 2)
            | (fail << 1) | done)


def test_status_word_known_answers():
    assert status(1, 0, 0, 1, 1, 8) == 0x08E1
    assert status(0, 1, 4, 1, 0, 9) == 0x09B2     # cause 4 needs the third cause bit
    assert status(0, 1, 5, 1, 0, 9, slot=0) == 0x0936   # the slot loop failed
    assert status(0, 1, 3, 0, 0, 9) == 0x090E
    assert status(0, 1, 1, 0, 0, 9) != status(0, 1, 2, 0, 0, 9)


def assertions_clean(f):
    """The sequencer's and the register block's assertions ran and none failed."""
    assert f["sva_fail"] == 0, f
    assert f["sva_states"] > 0, f


def test_training_nominal(sim):
    f = figures(sim("+case=train"))
    assertions_clean(f)
    assert f["sva_taken"] == f["fe_requests"] == f["sva_fe_writes"]   # every answer taken
    assert f["sva_refused"] == 0 and f["sva_req_timeouts"] == 0
    # the far end reads FE_CMD, answers 10 clocks later (a write of two clocks), and
    # the sequencer takes the answer the clock after the write
    assert f["sva_wait_max"] == 13
    assert f["sva_train_max"] == f["train_cycles"]
    code, margin = expected_post_search(FE_MARGIN)
    assert f["train_done"] == 1 and f["train_fail"] == 0
    assert f["dcc_code"] == 12 and f["dcc_trim"] == 12   # first code whose dd_up is 0
    assert f["post_code"] == code and f["margin"] == margin
    assert f["post_therm"] == (1 << code) - 1
    assert f["status"] == status(1, 0, 0, 1, 1, 8)
    assert 0 < f["train_cycles"] < 4000


def test_training_restart(sim):
    f = figures(sim("+case=train", "+restart=1"))
    assert f["after_restart_done"] == 0 and f["after_restart_fail"] == 0
    assert f["restart_status"] == status(1, 0, 0, 1, 1, 8)
    assert f["restart_post_code"] == f["post_code"]
    assert f["restart_train_cycles"] == f["train_cycles"]


@pytest.mark.parametrize("less_mv", [2, 6])
def test_training_check_has_a_guard_band(sim, less_mv):
    """A far end whose count of a code visited again (the final check) finds 2 or
    6 mV less margin, as a count that varies from window to window may: the check
    asks for the margin less CHECK_GUARD (8 mV), so the training still ends with
    train_done and MARGIN keeps the margin found (36 mV, the chosen code's margin
    37 mV); a check one STEP below the margin (32 mV) would fail at 6 mV less."""
    f = figures(sim("+case=train", "+fe=recount", f"+recount_mv={less_mv}"))
    code, margin = expected_post_search(FE_MARGIN)
    assert FE_MARGIN[code] - less_mv < margin - STEP if less_mv == 6 else True
    assert FE_MARGIN[code] - less_mv >= margin - CHECK_GUARD
    assertions_clean(f)
    assert f["train_done"] == 1 and f["train_fail"] == 0
    assert f["status"] == status(1, 0, 0, 1, 1, 8)
    assert f["post_code"] == code and f["margin"] == margin
    nominal = figures(sim("+case=train"))
    assert f["train_cycles"] == nominal["train_cycles"]
    assert f["fe_requests"] == nominal["fe_requests"]


def test_training_check_fails_beyond_the_guard_band(sim):
    """The chosen code's eye shrank by 10 mV at the check (37 - 10 = 27 mV, under
    the check's 36 - 8 = 28 mV): the check fails with cause 2, the far end locked."""
    f = figures(sim("+case=train", "+fe=recount", "+recount_mv=10"))
    assertions_clean(f)
    assert f["train_done"] == 0 and f["train_fail"] == 1
    assert f["status"] == status(0, 1, 2, 1, 0, 9)
    nominal = figures(sim("+case=train"))
    assert f["fe_requests"] == nominal["fe_requests"]


def test_training_far_end_never_locked_fails_cause_4(sim):
    """Every answer says not locked: no code passes, and since no answer of the
    search came from a locked far end the cause is 4, not 2 (eye closed)."""
    f = figures(sim("+case=train", "+fe=nolock"))
    assertions_clean(f)
    assert f["train_done"] == 0 and f["train_fail"] == 1
    assert f["status"] == status(0, 1, 4, 1, 0, 9)
    assert f["fe_requests"] == 16            # one request a code, then the flag
    assert f["train_cycles"] < 8000


def test_training_refuses_a_late_answer_after_a_restart(sim):
    """With CTRL.dcc_ovr set, a restart while the third request is outstanding:
    that request's answer comes after the restart with the old id and is refused, so
    the new training takes only its own answers and ends as a training without the
    restart does (the signed-off tree took the old answer as code 0's)."""
    ref = figures(sim("+case=train", "+dcc_ovr=1", "+fe_delay=20"))
    f = figures(sim("+case=train", "+dcc_ovr=1", "+fe_delay=20", "+stale_at=3"))
    assertions_clean(ref)
    assertions_clean(f)
    assert ref["train_done"] == 1 and ref["sva_refused"] == 0
    assert f["fe_stale_answers"] == 1
    assert f["sva_refused"] == 1              # the late answer, refused
    assert f["train_done"] == 1 and f["status"] == status(1, 0, 0, 1, 1, 8)
    assert (f["post_code"], f["margin"]) == (ref["post_code"], ref["margin"])
    assert f["fe_requests"] == 3 + ref["fe_requests"]
    assert f["sva_taken"] == 2 + ref["sva_taken"]    # two answered before the restart


def test_training_closed_channel_fails_cause_2(sim):
    f = figures(sim("+case=train", "+fe=closed"))
    assert f["train_done"] == 0 and f["train_fail"] == 1
    assert f["status"] == status(0, 1, 2, 1, 0, 9)
    assert f["fe_requests"] == 16            # one request a code, then the flag
    assert f["train_cycles"] < 8000          # flagged before the time-out


def test_training_duty_end_of_range_fails_cause_1(sim):
    f = figures(sim("+case=train", "+duty=stuck"))
    assert f["train_fail"] == 1 and f["train_done"] == 0
    assert f["status"] == status(0, 1, 1, 0, 0, 9)
    assert f["dcc_code"] == 0
    # the start edge, the start code 16, then codes 15..0
    assert f["train_cycles"] == 1 + JUDGE_START + 16 * JUDGE


def test_duty_cycle_constants():
    # the figures that docs/registers.md gives for these defaults
    assert (JUDGE, JUDGE_START) == (40, 62)
    assert 1 + JUDGE_START + 16 * JUDGE == 703


def test_training_duty_majority_outvotes_two_wrong_readings(sim):
    """At the two codes either side of the flip four of every nine readings are
    wrong: the majority of nine gives the same training, clock for clock."""
    ref = figures(sim("+case=train"))
    f = figures(sim("+case=train", "+duty=minority"))
    assert f["status"] == status(1, 0, 0, 1, 1, 8) and f["dcc_code"] == 12
    assert f["train_cycles"] == ref["train_cycles"]


@pytest.mark.parametrize("age, same", [(0, True), (28, True), (32, True), (33, False)])
def test_training_duty_reads_after_the_settle(sim, age, same):
    """dd_up wrong until dcc_trim has held its code for `age` rising edges: the first
    reading of a code is taken at age 28 (the pin sampled 29 word clocks after the
    change), so up to 32 the last five of nine readings are right and the
    training is unchanged; at 33 only four are and the loop goes wrong."""
    ref = figures(sim("+case=train"))
    f = figures(sim("+case=train", "+duty=settle", f"+settle_age={age}"))
    ok = (f["status"] == status(1, 0, 0, 1, 1, 8) and f["dcc_code"] == 12
          and f["train_cycles"] == ref["train_cycles"])
    assert ok == same, f


def test_training_duty_false_flip_is_retried(sim):
    """The first visit of code 14 reads 0: the check fails, the walk resumes at
    code 15 and finds the true flip at 12; four more codes judged than nominal."""
    ref = figures(sim("+case=train"))
    f = figures(sim("+case=train", "+duty=retry"))
    assert f["status"] == status(1, 0, 0, 1, 1, 8)
    assert f["dcc_code"] == 12 and f["post_code"] == ref["post_code"]
    # nominal: 16 15 14 13 12, check 13 12; retried: 16 15 14, check 15 14, 15 14 13 12,
    # check 13 12
    assert f["train_cycles"] - ref["train_cycles"] == 4 * JUDGE


def test_training_duty_retries_are_bounded(sim):
    """Code 12 reads 0 and 1 on alternate visits, so every check fails: after
    DUTY_RETRIES retries the next failed check is fail cause 1, at code 12."""
    f = figures(sim("+case=train", "+duty=flaky"))
    assert f["train_fail"] == 1 and f["train_done"] == 0
    assert f["status"] == status(0, 1, 1, 0, 0, 9)
    assert f["dcc_code"] == 12
    # 16 15 14 13 12, check 13 12, then each retry 13 12 and check 13 12
    judged = 5 + 2 + DUTY_RETRIES * 4
    assert f["train_cycles"] == 1 + JUDGE_START + (judged - 1) * JUDGE


def test_training_request_timeout_fails_cause_3(sim):
    f = figures(sim("+case=train", "+fe=none"))
    assert f["train_fail"] == 1 and f["status"] == status(0, 1, 3, 1, 0, 9)
    assert f["fe_requests"] == 1
    assertions_clean(f)                      # the request's bound reached, not passed
    assert f["sva_req_timeouts"] == 1 and f["sva_wait_max"] == 64


def test_training_timeout_counts_train_timeout(sim):
    f = figures(sim("+case=train", image="tt300"))
    assert f["train_fail"] == 1 and f["status"] & 0x1F == 0b01110   # fail, cause 3
    assert f["train_cycles"] == 300
    assertions_clean(f)                      # the training's bound reached, not passed
    assert f["sva_train_max"] == 300



# ---- tracking in mission mode (rtl/train_seq.sv, docs/registers.md "Duty tracking")
with open(os.path.join(ROOT, "rtl", "train_seq.sv")) as _f:
    _t = _f.read()
TRACK_PERIOD = int(re.search(r"parameter int unsigned TRACK_PERIOD\s*= (\d+)", _t).group(1))
TRACK_AGREE = int(re.search(r"parameter int unsigned TRACK_AGREE\s*= (\d+)", _t).group(1))
TRACK_STEP = TRACK_PERIOD * TRACK_AGREE      # word clocks from one step to the next


def trk_log(lines):
    """[(edge, code)] of each change of dcc_trim in the tracking part of a train case."""
    return [(int(w[1]), int(w[2])) for w in (ln.split() for ln in lines)
            if len(w) == 3 and w[0] == "trk"]


def test_tracking_constants():
    """A judgement's first reading comes after the loop's own settle (so a step has
    settled), and the six codes of a change of temperature take under half of the
    20 000 word clocks of row duty_retemp."""
    assert (TRACK_PERIOD, TRACK_AGREE) == (64, 4)
    assert TRACK_PERIOD - (DUTY_READS - 1) * DUTY_GAP > DUTY_SETTLE
    assert 6 * TRACK_STEP < 20000 / 2


def check_steps(log, edge0):
    """Each change is one code, TRACK_STEP word clocks after the one before (the first
    one a whole number of TRACK_PERIODs after the training's end)."""
    edges = [e for e, _ in log]
    assert all(b - a == TRACK_STEP for a, b in zip(edges, edges[1:])), edges
    codes = [c for _, c in log]
    assert all(abs(b - a) == 1 for a, b in zip(codes, codes[1:])), codes


def test_tracking_follows_a_moved_flip(sim):
    """The plant's flip moves from code 12 to 16 after training: tracking walks up one
    code every TRACK_PERIOD x TRACK_AGREE word clocks, then alternates between the
    two codes either side of the flip (16 reads 0, 17 reads 1); training's result,
    the post code and TRAIN_CYCLES stay; no training runs; the assertions hold."""
    lines = sim("+case=train", "+track=3000", "+track_flip=16")
    f = figures(lines)
    log = trk_log(lines)
    check_steps(log, f["track_edge0"])
    assert [c for _, c in log][:5] == [13, 14, 15, 16, 17]
    assert set(c for _, c in log[4:]) == {16, 17}
    # DCC_CODE, the four codes' mean: the slot codes sit about a code from phase 0's
    assert f["track_dcc_code"] in (15, 16, 17, 18)
    assert f["track_status_same"] == 1 and f["track_post_code"] == f["post_code"]
    assert f["track_train_cycles"] == f["train_cycles"] and f["track_training_seen"] == 0
    assert f["track_end"] & 0x3 == 0x1 and f["track_end"] >> 8 == len(log)
    assert f["sva_fail_end"] == 0 and f["sva_trk_steps"] == len(log)
    assert f["sva_trk_gap_min"] == TRACK_STEP


def test_tracking_at_rest_alternates_one_code(sim):
    """The flip where training found it: the code alternates between 12 and 13."""
    lines = sim("+case=train", "+track=2000")
    f = figures(lines)
    log = trk_log(lines)
    check_steps(log, f["track_edge0"])
    assert [c for _, c in log] == [13, 12, 13, 12, 13, 12, 13][:len(log)] and len(log) >= 6
    assert f["sva_fail_end"] == 0


def test_tracking_stuck_detector_holds_at_the_end(sim):
    """dd_up stuck at 1 after training: the common code (phase 0's) walks down until
    the lowest of the four codes is at 0 (the slot codes sit a code either side of
    phase 0's and dither with the slot tracking, so phase 0 stops at 1 or 0) and
    holds there with TRACK's sticky limit bit set; STATUS still says train_done."""
    lines = sim("+case=train", "+track=4000", "+track_stuck=1")
    f = figures(lines)
    log = trk_log(lines)
    check_steps(log, f["track_edge0"])
    codes = [c for _, c in log]
    assert codes[-1] in (0, 1) and codes == list(range(11, codes[-1] - 1, -1))
    assert f["track_end"] & 0x7 == 0x3   # on, limit, last down
    assert f["track_end"] >> 8 == len(codes) and f["track_status_same"] == 1
    assert min(f[f"track_c{q}"] for q in range(4)) == 0
    assert f["sva_fail_end"] == 0


def test_tracking_off_holds_the_code(sim):
    """CTRL.track_off written after training: the flip moves, the code stays."""
    lines = sim("+case=train", "+track=2000", "+track_flip=16", "+track_off=1")
    f = figures(lines)
    assert trk_log(lines) == []
    assert f["track_dcc_code"] == 12 and f["track_end"] == 0
    assert f["sva_trk_judged"] == 0 and f["sva_trk_held"] > 1900 and f["sva_fail_end"] == 0


# Yosys's readers of the RTL: slang (it defines SYNTHESIS unless told not to), slang
# with the stock flow's own arguments for it (its synth_preamble.tcl with
# SYNTH_HDL_FRONTEND = slang, flow/config.mk), and Yosys's own reader, which defines
# SYNTHESIS too
YOSYS_READERS = {
    "slang": "read_slang",
    "slang_flow": "read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions",
    "verilog": "read_verilog -sv",
}
SYNTH = "; hierarchy -top adsteer_tx; synth -top adsteer_tx; flatten; stat"


def yosys(script):
    tool("yosys")
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    return p.stdout


@pytest.mark.parametrize("reader", sorted(YOSYS_READERS))
def test_yosys_reads_and_synthesises_the_logic(reader):
    """Each reader takes the RTL and a generic synthesis of adsteer_tx leaves cells
    and every top-level port."""
    out = yosys(YOSYS_READERS[reader] + " " + " ".join(RTL) + SYNTH)
    m = re.findall(r"^\s+(\d+) cells$", out, re.M)
    assert m and int(m[-1]) > 500, "synthesis left too few cells"
    ports = re.findall(r"^\s+(\d+) ports$", out, re.M)
    assert ports and int(ports[-1]) == 17    # the 17 ports of adsteer_tx


def _last_stat(out):
    """The cell lines of the last `stat` of a Yosys log."""
    tail = out[out.rindex("Printing statistics"):]
    return [ln.strip() for ln in tail.splitlines() if re.match(r"^\s+\d+\s+(cells|\$\S+)$", ln)]


def test_synthesis_does_not_see_the_assertions(tmp_path):
    """The assertions stand inside `ifndef SYNTHESIS blocks: the flow's slang
    arguments give the same netlist from the RTL as from the RTL with those blocks
    cut out; and the stock flow passes -D SYNTHESIS to slang."""
    cut = []
    for f in RTL:
        with open(f) as fh:
            text = fh.read()
        bare = re.sub(r"^`ifndef SYNTHESIS\n.*?^`endif\n", "", text, flags=re.M | re.S)
        if bare != text:
            cut.append(os.path.basename(f))
        (tmp_path / os.path.basename(f)).write_text(bare)
    assert {"adsteer_tx.sv", "prbs7.sv", "regs.sv"} <= set(cut), cut
    read = YOSYS_READERS["slang_flow"] + " "
    full = _last_stat(yosys(read + " ".join(RTL) + SYNTH))
    bare = _last_stat(yosys(read + " ".join(str(tmp_path / os.path.basename(f)) for f in RTL)
                            + SYNTH))
    assert full and full == bare
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set: the stock flow's scripts are needed"
    with open(os.path.join(flow_home, "scripts", "synth_preamble.tcl")) as f:
        assert "-D SYNTHESIS" in f.read(), "the stock flow no longer defines SYNTHESIS for slang"


# ---- the slot loop (rtl/train_seq.sv, docs/registers.md "Slot loop") on the unit
# bench's slot plant: A = (c2 - c0 > ka), B = (c3 - c1 > kb), Q = (c0 + c2 - c1 - c3 > kq)
SLOT_STEPS = int(re.search(r"parameter int unsigned SLOT_STEPS\s*= (\d+)", _t).group(1))


def slot_reference(codes, ka=0, kb=0, kq=0, stuck=None, hyst=False):
    """The slot loop of docs/registers.md on the bench's plant, from the duty loop's
    codes: (the code vectors after each step of the two passes, the number of
    judgements, the end: 'done', 'cause5' or 'cause6', the passes' end codes of
    phases 1..3 and the mean codes). One code a detector (A c2, B c3, Q c1); a pass
    ends at Q's judgement when all three settled (their step of this round or of the
    round before reversed the step before it) in this round and the two rounds
    before. Pass 2 runs in chop 1: the plant
    reads the complement and the logic inverts it back. The mean: (p1 + p2) / 2 for
    phase 90, (p1 + p2 + 1) / 2 for phases 180 and 270. hyst: the bench's +slot_hyst
    plant, a detector exactly at its zero (x = K) reads as it read last away from it."""
    c = list(codes)
    judged, out, ends = 0, [], []
    hlast = [False] * 3
    for chop in (0, 1):
        prev, seen, lrev, lrev2, sround = [0] * 3, [False] * 3, [False] * 3, [False] * 3, 0
        steps, det = 0, 0
        while True:
            x = [c[2] - c[0], c[3] - c[1], c[0] + c[2] - c[1] - c[3]]
            val = [x[d] > k for d, k in enumerate((ka, kb, kq))]
            if hyst:
                for d, k in enumerate((ka, kb, kq)):
                    if x[d] == k:
                        val[d] = hlast[d]
                    else:
                        hlast[d] = val[d]
            raw = [int(v) ^ chop for v in val]
            if stuck is not None:
                raw[stuck[0]] = int(bool(stuck[1]))
            j = raw[det] ^ chop
            judged += 1
            rev = seen[det] and prev[det] != j
            lrev2[det], lrev[det] = lrev[det], rev
            if det == 2:
                settled = all(lrev[d] or lrev2[d] for d in range(3))
                if settled and sround == 2:
                    ends.append(tuple(c[1:]))
                    break
                sround = min(sround + 1, 2) if settled else 0
            if steps == SLOT_STEPS:
                return out, judged, "cause5", ends, None
            ph, inc = {0: (2, not j), 1: (3, not j), 2: (1, bool(j))}[det]
            nxt = c[ph] + (1 if inc else -1)
            if not 0 <= nxt <= 31:
                return out, judged, "cause6", ends, None
            c[ph] = nxt
            out.append(tuple(c))
            prev[det], seen[det] = j, True
            steps += 1
            det = (det + 1) % 3
    p1, p2 = ends
    mean = (c[0], (p1[0] + p2[0]) // 2, (p1[1] + p2[1] + 1) // 2, (p1[2] + p2[2] + 1) // 2)
    return out, judged, "done", ends, mean


def slot_log(lines, state=10):
    """[(edge, (c0, c1, c2, c3))] of the pin changes the slot loop made (state 10; 11
    its mean)."""
    return [(int(w[1]), tuple(int(x) for x in w[2:6])) for w in (ln.split() for ln in lines)
            if len(w) == 7 and w[0] == "codes" and w[6] == str(state)]


def test_slot_reference_known_answers():
    """The rule by hand: from four equal codes on a plant at its zero A steps c2 up,
    B c3 up, Q c1 down; a stuck detector walks its own code until SLOT_STEPS."""
    out, judged, end, ends, mean = slot_reference([12] * 4)
    assert out[:3] == [(12, 12, 13, 12), (12, 12, 13, 13), (12, 11, 13, 13)]
    assert end == "done" and len(ends) == 2 and mean[0] == 12
    # A stuck at 1: c2 down one code a round, until SLOT_STEPS
    out, judged, end, _, _ = slot_reference([12] * 4, stuck=(0, 1))
    assert end == "cause5" and len(out) == SLOT_STEPS == 32
    assert out[-1][2] == 12 - (SLOT_STEPS + 2) // 3


@pytest.mark.parametrize("ka, kb, kq", [(0, 0, 0), (3, -2, 1), (-4, 5, -3)])
def test_slot_loop_follows_its_stepping_rule(sim, ka, kb, kq):
    """The slot loop steps one code by one a judgement, by the rule (the detector's
    own code, the sign from its judgement), in two passes (chop 0, chop 1), then sets
    the passes' mean one code a clock and re-centres the common code (the duty
    loop again, all four by one): the state-10 steps are the reference's, and the codes
    at the end differ from the reference's mean by one common shift; phase 0's code
    is the duty plant's 12."""
    lines = sim("+case=train", f"+slot_ka={ka}", f"+slot_kb={kb}", f"+slot_kq={kq}")
    f = figures(lines)
    ref_out, judged, end, ends, mean = slot_reference([12] * 4, ka, kb, kq)
    got = [c for _, c in slot_log(lines)]
    assert end == "done" and got == ref_out
    assert all(sum(abs(a - b) for a, b in zip(x, y)) == 1
               for x, y in zip([(12,) * 4] + got, got))
    fin = (f["c0"], f["c1"], f["c2"], f["c3"])
    assert len(set(b - a for a, b in zip(mean, fin))) == 1
    assert [f[f"dcc_code{q}"] for q in range(4)] == list(fin)
    assert f["dcc_trim"] == fin[0] == 12     # phase 0's code, re-centred on the duty plant
    assert f["status"] == status(1, 0, 0, 1, 1, 8)
    assert f["train_cycles"] <= 4000


@pytest.mark.parametrize("ka, kb, kq", [(0, 0, 0), (-4, 5, -3)])
def test_slot_loop_ends_on_detectors_that_read_their_history_at_zero(sim, ka, kb, kq):
    """A detector exactly at its zero reads as it read last away from it (+slot_hyst):
    each detector walks two steps each way about its zero and reverses every other
    round, which a rule on the latest step alone never ends (fail cause 5 in every
    pass on this plant); a reversal in the last two steps over three rounds in a row
    ends both passes, the steps are the reference's."""
    lines = sim("+case=train", "+slot_hyst=1", f"+slot_ka={ka}", f"+slot_kb={kb}",
                f"+slot_kq={kq}")
    f = figures(lines)
    ref_out, judged, end, ends, mean = slot_reference([12] * 4, ka, kb, kq, hyst=True)
    assert end == "done" and len(ends) == 2
    assert [c for _, c in slot_log(lines)] == ref_out
    fin = (f["c0"], f["c1"], f["c2"], f["c3"])
    assert len(set(b - a for a, b in zip(mean, fin))) == 1
    assert f["status"] == status(1, 0, 0, 1, 1, 8)


@pytest.mark.parametrize("det, val", [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1)])
def test_slot_loop_stuck_detector_fails_cause_5(sim, det, val):
    """A slot detector held at 0 or 1 never settles: after SLOT_STEPS steps of pass 1
    the next judgement that does not end it is fail cause 5; the duty loop's flag
    stays, the slot loop's is clear; the codes stay in range."""
    lines = sim("+case=train", f"+slot_stuck={det}", f"+slot_stuck_val={val}")
    f = figures(lines)
    ref_out, judged, end, _, _ = slot_reference([12] * 4, stuck=(det, val))
    assert end == "cause5"
    assert [c for _, c in slot_log(lines)] == ref_out
    assert f["train_fail"] == 1 and f["status"] == status(0, 1, 5, 1, 0, 9, slot=0)
    assert f["sva_slot_max"] == SLOT_STEPS and f["fe_requests"] == 0
    # the duty loop judges 16 15 14 13 12 and checks 13 12 (seven judgements), then
    # the slot loop's judgements; the failing one ends the training
    assert f["train_cycles"] == 1 + JUDGE_START + (7 + judged - 1) * JUDGE


def test_slot_loop_out_of_range_fails_cause_6(sim):
    """The duty plant's flip at code 2 and A's zero out of reach (c2 - c0 > 40): A's
    steps lower c2 from 2; the step that would take c2 below 0 is
    fail cause 6, and the codes hold."""
    lines = sim("+case=train", "+flip_code=2", "+slot_ka=-40")
    f = figures(lines)
    assert f["dcc_trim"] == 2       # phase 0's code: the duty loop's
    ref_out, judged, end, _, _ = slot_reference([2] * 4, ka=-40)
    assert end == "cause6"
    assert [c for _, c in slot_log(lines)] == ref_out
    assert (f["c0"], f["c1"], f["c2"], f["c3"]) == ref_out[-1]
    assert f["train_fail"] == 1 and f["status"] == status(0, 1, 6, 1, 0, 9, slot=0)
    assert min(ref_out[-1]) == 0


def test_slot_tracking_follows_a_moved_zero(sim):
    """After training, the plant's A zero moves from c2 - c0 = 0 to 3 .. 4: the slot
    tracking walks c2 - c0 there one code a step and dithers about it; every change
    of the codes in mission mode is one code by one (slot) or all four by one
    (common), at least TRACK_PERIOD apart; training's result stays; the common code
    and its own tracking are not disturbed (DCC_CODE alternates 12 / 13)."""
    lines = sim("+case=train", "+track=4000", "+track_slot_ka=3")
    f = figures(lines)
    edge0 = f["track_edge0"]
    log = [(int(w[1]), tuple(int(x) for x in w[2:6])) for w in (ln.split() for ln in lines)
           if len(w) == 7 and w[0] == "codes" and w[6] == "8"]
    assert log, "no code changed in mission mode"
    prev = (f["c0"], f["c1"], f["c2"], f["c3"])
    n_slot = 0
    for _, c in log:
        d = [b - a for a, b in zip(prev, c)]
        assert d in ([1] * 4, [-1] * 4) or sorted(map(abs, d)) == [0, 0, 0, 1], (prev, c)
        n_slot += sorted(map(abs, d)) == [0, 0, 0, 1]
        prev = c
    edges = [e for e, _ in log]
    assert all(b - a >= TRACK_PERIOD for a, b in zip(edges, edges[1:]))
    a_late = [c[2] - c[0] for e, c in log if e > edge0 + 2500]
    assert max(c[2] - c[0] for _, c in log) >= 3 and a_late and all(2 <= a <= 5 for a in a_late)
    assert n_slot == f["sva_slt_steps"] > 0 and f["track_end"] >> 4 & 0xF == min(n_slot, 15)
    assert f["sva_any_gap_min"] >= TRACK_PERIOD and f["sva_fail_end"] == 0
    assert set(c for _, c in trk_log(lines)) <= {12, 13}
    assert f["track_status_same"] == 1 and f["track_training_seen"] == 0
