"""SPICE deck templates with named fields."""

from importlib import resources
from string import Template


def render(name, **fields):
    template = Template(resources.files(__package__).joinpath(f"{name}.sp").read_text())
    return template.substitute(**fields)
