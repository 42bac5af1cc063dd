"""placeholder"""
def command(root, tables):
    raise SystemExit(2)
