This file is plain text, not a layout.
