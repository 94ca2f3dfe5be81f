NAME="pins"
def run(ctx): return []
