import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from flqgen.editor_library import register_library  # noqa: E402

library = register_library()
