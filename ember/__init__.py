"""ember-carry standard cells for IHP SG13G2."""


def component(name):
    """A library cell as a gdsfactory component with its pins as ports, drawn
    on the layers of the ihp-gdsfactory PDK, which this makes active."""
    from ember import tech

    if tech.SOURCE != "ihp-gdsfactory":
        raise RuntimeError("ember.component needs ihp-gdsfactory, which is not usable here "
                           "(see the message of ember.tech)")
    from ember.views.components import component as factory

    return factory(name)
