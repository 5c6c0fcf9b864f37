"""Top of the chain"""

import imports_chain.middle


def run():
    from imports_chain.bottom import VALUE

    return imports_chain.middle.twice() + VALUE
