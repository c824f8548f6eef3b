from .errors import ModelError

__all__ = ["ModelError"]
