"""Word replay: the lane's captured words through the real fogrx_cdr and fogrx_prbs (Icarus).

    python3 tb/replay.py WORDS_CSV [--wd DIR]      replay a words file, print the figures
    python3 tb/replay.py --make-case PATH          write the known-answer words file (tests/cases/replay_words.csv)

WORDS_CSV is what benches/lane.py writes (`build/lane/CORNER/words.csv`): `#` comment lines, then a line a wclk
rising edge, `time,d0,...,d9,e0,...,e9` (docs/interfaces.md: d[0] the oldest bit, e[i] the edge sample between
d[i] and d[i+1], e[9] the one before the next word's d[0]).

Importable: replay(words_csv, wd) -> dict (the lane bench calls it on its own words). Figures:
  replay_words                 words replayed
  replay_votes_up / _dn        the RTL's edge votes (fogrx_cdr's e_up, e_dn), summed over every word but the
                               first (its edge before d[0] lies in an unrecorded word)
  replay_period_up / _dn       the RTL's half-rate period votes (n_up, n_dn: what the integral path adds)
  replay_..._ref               the same computed here from the words, by the rule of docs/interfaces.md and
                               fogrx_alex's up/dn per period
  replay_vote_mismatch_words   words whose RTL votes (edge or period) differ from this reference
  replay_prbs_synced           fogrx_prbs in sync at the last word
  replay_prbs_errors           its error count, counted from its first sync on
  replay_prbs_sync_word        the word at which it first synced
The words alone do not give the clock's phase, so the vote's sign against lock is judged by the lane bench (which
knows its phase): net votes up - dn > 0 mean the clock samples late and the integral path raises f.
A figure that can't be measured raises (non-zero exit); it is never printed as a default.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")


def read_words(path):
    """[(t, [d0..d9], [e0..e9])] from a words.csv."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = line.split(",")
        if len(f) != 21:
            raise ValueError(f"replay: {path} line {n}: {len(f)} fields, expected 21")
        b = [int(x) for x in f[1:]]
        if any(x not in (0, 1) for x in b):
            raise ValueError(f"replay: {path} line {n}: a bit that is not 0 or 1")
        out.append((float(f[0]), b[:10], b[10:]))
    if len(out) < 8:
        raise ValueError(f"replay: {path} has {len(out)} words, fewer than 8")
    return out


def ref_votes(words):
    """Per word k >= 1: (edge up, edge dn, period up, period dn). Edge votes: the Alexander rule on the ten edges
    that end in word k (the edge before d[0] samples the previous word's e[9]). Period votes: fogrx_alex's, one a
    half-rate period (d[2j] e[2j] d[2j+1] e[2j+1]): up when either edge is late and neither early, dn the other
    way; word k holds its periods 0..3 and period 4 of word k - 1 (edges e[8], e[9] of that word)."""
    def late(a, s, b):
        return a != b and s == b

    def early(a, s, b):
        return a != b and s == a
    res = []
    for k in range(1, len(words)):
        _, dp, ep = words[k - 1]
        _, d, e = words[k]
        edges = [(dp[9], ep[9], d[0])] + [(d[i], e[i], d[i + 1]) for i in range(9)]
        up = sum(1 for x in edges if late(*x))
        dn = sum(1 for x in edges if early(*x))
        periods = [[(d[2 * j], e[2 * j], d[2 * j + 1]), (d[2 * j + 1], e[2 * j + 1], d[2 * j + 2])] for j in range(4)]
        periods.append([(dp[8], ep[8], dp[9]), (dp[9], ep[9], d[0])])
        pu = sum(1 for p in periods if any(late(*x) for x in p) and not any(early(*x) for x in p))
        pdn = sum(1 for p in periods if any(early(*x) for x in p) and not any(late(*x) for x in p))
        res.append((up, dn, pu, pdn))
    return res


def build(wd):
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    exe = wd / "replay.vvp"
    src = [ROOT / "rtl" / "fogrx_cdr.sv", ROOT / "rtl" / "fogrx_prbs.sv", ROOT / "tb" / "fogrx_replay_tb.sv"]
    r = subprocess.run([IVERILOG, "-g2012", "-o", str(exe)] + [str(s) for s in src], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("replay: iverilog failed:\n" + r.stdout + r.stderr)
    return exe


def replay(words_csv, wd):
    wd = Path(wd).resolve()
    words = read_words(words_csv)
    hexf = wd / "replay_words.hex"
    wd.mkdir(parents=True, exist_ok=True)
    hexf.write_text("".join(f"{sum(b << i for i, b in enumerate(d)):03x} {sum(b << i for i, b in enumerate(e)):03x}\n"
                            for _, d, e in words))
    exe = build(wd)
    out = wd / "replay_votes.txt"
    r = subprocess.run([VVP, "-n", str(exe), f"+words={hexf}", f"+out={out}"], capture_output=True, text=True,
                       cwd=wd)
    if r.returncode != 0:
        raise RuntimeError("replay: vvp failed:\n" + r.stdout + r.stderr)
    fig = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            fig[k.strip()] = int(v)
    for k in ("replay_words", "replay_prbs_synced", "replay_prbs_errors", "replay_prbs_sync_word"):
        if k not in fig:
            raise RuntimeError(f"replay: the run printed no {k}:\n" + r.stdout + r.stderr)
    rtl = {}
    for line in out.read_text().splitlines():
        v = tuple(int(x) for x in line.split())
        rtl[v[0]] = v[1:]
    ref = ref_votes(words)
    if sorted(rtl) != list(range(1, len(words))):
        raise RuntimeError(f"replay: the RTL gave votes for {len(rtl)} words, expected {len(words) - 1}")
    for i, name in enumerate(("votes_up", "votes_dn", "period_up", "period_dn")):
        fig[f"replay_{name}"] = sum(rtl[k][i] for k in rtl)
        fig[f"replay_{name}_ref"] = sum(r[i] for r in ref)
    fig["replay_vote_mismatch_words"] = sum(1 for k in rtl if tuple(rtl[k]) != ref[k - 1])
    return fig


def make_case(path, n_words=40, seed=0x7F):
    """Known answers: PRBS7 (benches/measure.py's) as 40 words; every edge sample of words 0..19 shows the new bit
    (clock late: up), of words 20..39 the old bit (early: dn); where no transition, e = d. The PRBS check sees no
    error. Written with this generator's name in its first line."""
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    bits = [int(b) for b in measure.prbs7(10 * n_words + 1, seed=seed)]
    lines = ["# generated by tb/replay.py --make-case: PRBS7 words; edge samples late (up) in words 0-19, "
             "early (dn) in words 20-39"]
    for k in range(n_words):
        d = bits[10 * k:10 * k + 10]
        nxt = bits[10 * k + 1:10 * k + 11]
        late = k < n_words // 2
        e = [(nxt[i] if late else d[i]) for i in range(10)]
        lines.append(f"{k * 8e-9:.6e}," + ",".join(map(str, d + e)))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("words", nargs="?")
    ap.add_argument("--wd", default=str(ROOT / "build" / "logic" / "replay"))
    ap.add_argument("--make-case", metavar="PATH")
    a = ap.parse_args()
    if a.make_case:
        make_case(a.make_case)
        return 0
    if not a.words:
        ap.error("a words file is needed")
    for k, v in replay(a.words, a.wd).items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
