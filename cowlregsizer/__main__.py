import sys

try:
    from cowlregsizer.cli import main
except KeyboardInterrupt:
    print("cowlregsizer: interrupted", file=sys.stderr)
    sys.exit(130)

sys.exit(main())
