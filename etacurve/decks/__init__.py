"""SPICE deck templates with named fields."""

from importlib import resources
from string import Template


def render(template, **fields):
    text = resources.files(__package__).joinpath(f"{template}.sp").read_text()
    return Template(text).substitute(**fields)
