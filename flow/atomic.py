"""write_atomic(path, data): a file written whole, by any number of threads and processes at once.

Every writer writes its own temporary file in the target's folder (a name tempfile.mkstemp makes unique), then
renames it over the target (os.replace, atomic within one file system): a reader sees the old file or one
writer's whole new one, never a part, and the last rename wins.  A name made of the process id alone is shared
by the threads of a process (sim/characterize.py runs its benches on threads): one thread renamed the file
away under another (issue 15, FileNotFoundError in sim/bench.py fet_models on a fresh clone).
"""
import os
import tempfile

# mkstemp creates 0600; a file written by open() gets 0666 less the umask.  Read once, at import (os.umask
# can only be read by setting it, which is not safe while other threads create files).
_UMASK = os.umask(0o022)
os.umask(_UMASK)


def write_atomic(path, data):
    """Writes DATA (str: text in the locale's encoding, as open(path, "w") does; bytes: as they are) to PATH
    through a temporary file of this writer's own in the same folder, then renames it over PATH.  On any
    error the temporary file is removed and PATH is left as it was."""
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)), prefix=os.path.basename(path) + ".",
                               suffix=".tmp")
    try:
        with os.fdopen(fd, "wb" if isinstance(data, (bytes, bytearray)) else "w") as f:
            f.write(data)
        os.chmod(tmp, 0o666 & ~_UMASK)
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except OSError:
            pass
        raise
