"""Checks of drawn devices against hand calculations from the kit's models."""


class CheckError(Exception):
    pass
