
class CheckError(Exception):
    pass
