"""Cell generators. Each module here defines CELLS = {cell name: builder returning a gdstk cell};
knip.catalog finds them by name, with the cell's hand-written schematic in cells/<name>/<name>.spice."""
