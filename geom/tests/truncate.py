import sys

if len(sys.argv) != 4:
    sys.exit("usage: truncate.py INPUT OUTPUT BYTES")
with open(sys.argv[1], "rb") as source:
    data = source.read()
keep = int(sys.argv[3])
if keep >= len(data):
    sys.exit(f"{sys.argv[1]} has only {len(data)} bytes")
with open(sys.argv[2], "wb") as target:
    target.write(data[:keep])
