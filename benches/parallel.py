# ==============================================================================
# parallel.py - independent bench runs side by side
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor


def side_by_side(*calls, width=None):
    """Run independent callables at once, at most width of them, results in order."""
    with ThreadPoolExecutor(max_workers=min(len(calls), width or len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]
