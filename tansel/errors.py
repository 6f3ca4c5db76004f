class TanselError(Exception):
    pass
