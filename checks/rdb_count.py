"""rdb_count.py -- marker counts of a KLayout report database (.lyrdb), by category.

    $PYTHON_EXE checks/rdb_count.py REPORT.lyrdb

Reads the report with the klayout.rdb API (never by position in the XML) and
prints one line a category, then a closing line:

    category <name> <markers>     (a sub-category as parent/name)
    total <markers>
    done

Every category of the report is listed, those without markers too, so the
caller can tell a rule that ran clean from one that never ran. Exit 0 when the
report was read; 3 when it is missing, empty or unreadable (then no 'done').
"""

import os
import sys

import klayout.rdb as rdb


def main(argv):
    if len(argv) != 2:
        print("usage: rdb_count.py REPORT.lyrdb", file=sys.stderr)
        return 3
    path = argv[1]
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        print(f"rdb_count: missing or empty report: {path}", file=sys.stderr)
        return 3
    db = rdb.ReportDatabase("")
    try:
        db.load(path)
    except Exception as exc:  # any failure to read is an unreadable report
        print(f"rdb_count: unreadable report {path}: {exc}", file=sys.stderr)
        return 3
    counts = {}
    names = {}

    def walk(cats, prefix):
        for cat in cats:
            name = prefix + cat.name()
            if " " in name or not name:
                print(f"rdb_count: category name '{name}' is empty or has a blank", file=sys.stderr)
                raise SystemExit(3)
            names[cat.rdb_id()] = name
            counts[cat.rdb_id()] = 0
            walk(cat.each_sub_category(), name + "/")

    walk(db.each_category(), "")
    total = 0
    for item in db.each_item():
        cid = item.category_id()
        if cid not in counts:
            print(f"rdb_count: item of unknown category id {cid} in {path}", file=sys.stderr)
            return 3
        counts[cid] += 1
        total += 1
    for cid in sorted(names, key=lambda c: names[c]):
        print(f"category {names[cid]} {counts[cid]}")
    print(f"total {total}")
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
