import sys

try:
    from .cli import main
except ModuleNotFoundError as e:
    from .errors import missing_package
    print(missing_package(e), file=sys.stderr)
    sys.exit(2)

sys.exit(main())
