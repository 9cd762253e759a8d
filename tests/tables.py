"""The one reader of the printed table (lvf.report.Report.table), for the tests: every row back with its
wrapped figure and note joined, and a failure on any line it cannot place."""
import re

from lvf.report import TABLE_WIDTH

STATUS = re.compile(r"(PASS|FAIL|ERROR|INFO miss|INFO)(?:  (\S.*))?$")
HEAD = re.compile(r"step +corner +view +figure +value +unit +limit +result")
VIEWS = ("-", "sch", "pex rc", "pex c")
COLUMNS = ("corner", "view", "figure", "value", "unit", "limit", "result")
MISSING = ("-", "no output edge", "> range", "< range")


def parse_table(out):
    """Rows (step, corner, view, figure, value, unit, limit, status, note) of the one table in
    `out`, from its header to its closing rule, each wrapped figure and note joined back (pieces
    joined by one space). Fails on any line of the table it cannot place."""
    lines = out.splitlines()
    heads = [i for i, ln in enumerate(lines) if HEAD.fullmatch(ln)]
    assert len(heads) == 1, out
    h = heads[0]
    head, rule = lines[h], lines[h + 1]
    assert set(rule) == {"-"} and len(head) <= len(rule) <= TABLE_WIDTH, rule
    end = lines.index(rule, h + 2)
    col = {k: head.index(k) for k in COLUMNS}
    bounds = [0] + [col[k] for k in COLUMNS]
    fig_w = col["value"] - col["figure"] - 2
    rows = []
    for ln in lines[h + 2:end]:
        assert len(ln) <= TABLE_WIDTH and ln == ln.rstrip(), ln
        if not ln.startswith(" "):
            for k in COLUMNS:
                assert ln[col[k] - 2:col[k]].strip() == "", (k, ln)
            step, corner, view, fig, value, unit, limit = (ln[a:b].strip() for a, b in
                                                          zip(bounds, bounds[1:]))
            m = STATUS.match(ln[col["result"]:])
            assert m and step and corner and view in VIEWS and value, ln
            rows.append([step, corner, view, [fig] if fig else [], value, unit, limit, m.group(1),
                         [m.group(2)] if m.group(2) else [], bool(m.group(2))])
        else:
            assert rows and ln[:col["figure"]].strip() == "", ln
            fig, note = ln[col["figure"]:col["value"]], ln[col["value"]:]
            assert fig[fig_w:].strip() == "" and (fig.strip() or note.strip()), ln
            if fig.strip():
                rows[-1][3].append(fig.strip())
            if note.strip():
                assert not rows[-1][9], ("a note both after the status and below it", ln)
                rows[-1][8].append(note.strip())
    return [(r[0], r[1], r[2], " ".join(r[3]), r[4], r[5], r[6], r[7], " ".join(r[8])) for r in rows]
