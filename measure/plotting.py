"""Plot setup"""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)


def parse_plot_arguments(description, inputs, inputs_help, title, argv, many=False, floor_db=None):
    """Return the image path, the inputs and the title of a plot's command line.

    With floor_db, the command line also takes --floor, the lowest gain on the axis.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("image", help="PNG file to write")
    parser.add_argument(inputs, nargs="+" if many else None, help=inputs_help)
    parser.add_argument("--title", default=title)
    if floor_db is not None:
        parser.add_argument("--floor", type=float, default=floor_db, help="lowest gain on the axis in dB")
    return parser.parse_args(argv)


def save(figure, image):
    """Lay out a figure, write it as a PNG and say so."""
    figure.tight_layout()
    figure.savefig(image)
    print(f"wrote {image}")
    return 0
