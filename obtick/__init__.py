"""obtick: clock-divider standard cells for the IHP SG13G2 kit."""


class MissingModule(ImportError):
    """A module that one of obtick's module lists names (obtick.cells.FAMILIES, obtick.cli.COMMAND_MODULES)
    is not there: one line naming it and the list that names it.  Never a silent skip."""
