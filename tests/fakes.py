"""Stand-ins that the bench tests patch over a simulation step which must not be reached."""


class Stop(Exception):
    pass


def stop(*arguments, **keywords):
    raise Stop()
