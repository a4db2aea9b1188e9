import os


def hand_environment():
    """the environment of a make started by hand: no variable of an outer make and no avrow
    setting"""
    return {key: value for key, value in os.environ.items()
            if not key.startswith(("MAKE", "MFLAGS", "AVROW_", "GNUMAKEFLAGS"))}
