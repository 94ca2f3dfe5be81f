NAME="wells"
def run(ctx): return []
