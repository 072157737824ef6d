class LadderError(Exception):
    """Base of every error that the tool reports to its user."""


class KitError(LadderError):
    pass


class DeviceError(LadderError):
    pass


class ToolError(LadderError):
    pass
