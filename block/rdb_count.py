# rdb_count.py -- the markers of a KLayout report database (.lyrdb), counted
# by category through the klayout.rdb API (yaqa block, DRC gate).
#
#   $PYTHON_EXE rdb_count.py FILE.lyrdb
#
# Prints one line 'category PATH N' for each category that holds markers,
# then 'categories N' (how many categories the database declares) and
# 'total N'. Exits 1 (with a message) if the file cannot be read.
import sys

import klayout.rdb as rdb


def main(path):
    db = rdb.ReportDatabase("")
    try:
        db.load(path)
    except Exception as exc:  # a database that KLayout cannot read
        print("cannot read %s: %s" % (path, exc))
        return 1
    counts = {}
    total = 0
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.path() if cat is not None else "?"
        counts[name] = counts.get(name, 0) + 1
        total += 1
    ncat = 0
    stack = list(db.each_category())
    while stack:
        cat = stack.pop()
        ncat += 1
        stack.extend(cat.each_sub_category())
    for name in sorted(counts):
        print("category %s %d" % (name, counts[name]))
    print("categories %d" % ncat)
    print("total %d" % total)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rdb_count.py FILE.lyrdb")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
