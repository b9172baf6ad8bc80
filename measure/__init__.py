from contextlib import contextmanager


class MeasureError(Exception):
    pass


@contextmanager
def naming(path):
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(f"{path}:"):
            raise
        raise MeasureError(f"{path}: {error}") from None
