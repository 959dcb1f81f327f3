"""Prints the device sizes of every block."""

import importlib

BLOCKS = ("hc_ota", "hc_bias", "hc_comparator", "hc_shifters", "hc_sw", "hc_injector")

for block in BLOCKS:
    print(f"== {block}")
    importlib.import_module(f"sizing.{block}").main()
