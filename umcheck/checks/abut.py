NAME="abut"
def run(ctx): return []
