#-------------------------------------------------------------------------------
# __init__.py  NutGbandAmp measurement package
#-------------------------------------------------------------------------------


class MeasurementError(ValueError):
    """An input that cannot give a figure: missing, garbled, truncated or out of range."""


def run_post(name, main):
    """Runs a post script's main, turning a measurement error into a failed exit."""
    import sys

    try:
        main()
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
